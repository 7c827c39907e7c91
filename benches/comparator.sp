dsm_comparator decisions behind dsm_clkgen
.options num_threads=1

* SUPPLIES
* The comparator has its own source so that idd_ua is its current alone.
vddck vddck 0 {vdd}
vdd vdd 0 {vdd}
vcm mid 0 0.9

* CLOCK AND PHASES
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 77.125n 156.25n)
rclk clksrc clk 50
xclk vddck 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dsm_clkgen

.subckt phase_load en enb vdd mid
x1 mid mid en enb vdd 0 dsm_tgate
x2 mid mid en enb vdd 0 dsm_tgate
x3 mid mid en enb vdd 0 dsm_tgate
x4 mid mid en enb vdd 0 dsm_tgate
x5 mid mid en enb vdd 0 dsm_tgate
x6 mid mid en enb vdd 0 dsm_tgate
x7 mid mid en enb vdd 0 dsm_tgate
x8 mid mid en enb vdd 0 dsm_tgate
x9 mid mid en enb vdd 0 dsm_tgate
x10 mid mid en enb vdd 0 dsm_tgate
x11 mid mid en enb vdd 0 dsm_tgate
x12 mid mid en enb vdd 0 dsm_tgate
* estimated wire load, 100 fF each
xcw1 en 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcw2 enb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
.ends
xload1 ph1 ph1b vddck mid phase_load
xload1d ph1d ph1db vddck mid phase_load
xload2 ph2 ph2b vddck mid phase_load
xload2d ph2d ph2db vddck mid phase_load

* INPUTS
* Two settling cycles at -1 mV, then +1 mV, then -1 mV. The input steps in phase 2.
vdiff diff 0 pwl(0 -1m 280n -1m 281n 1m 430n 1m 431n -1m)
bp srcp 0 v='0.9 + v(diff)/2'
bn srcn 0 v='0.9 - v(diff)/2'
rinp srcp inp 200
rinn srcn inn 200
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

xdut vdd 0 inp inn ph1d ph2d dout dacp dacpb dacn dacnb dsm_comparator

* LOADS
.subckt dac_load en enb vdd mid
x1 mid mid en enb vdd 0 dsm_tgate
x2 mid mid en enb vdd 0 dsm_tgate
x3 mid mid en enb vdd 0 dsm_tgate
x4 mid mid en enb vdd 0 dsm_tgate
* estimated wire load, 50 fF each
xcw1 en 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcw2 enb 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
.ends
xloadp dacp dacpb vdd mid dac_load
xloadn dacn dacnb vdd mid dac_load
xcdout dout 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

.tran 10p 625n 0 50p

* DECISIONS
* CLK rises at 323.0 ns (+1 mV) and 479.25 ns (-1 mV), and falls 78.1 ns later.
.meas tran ph1d_rise_pos when v(ph1d)='vdd/2' rise=1 td=310n
.meas tran ph1d_rise_neg when v(ph1d)='vdd/2' rise=1 td=470n
.meas tran set_pos when v(xdut.decision)='vdd/2' rise=1 td=310n
.meas tran set_neg when v(xdut.decision)='vdd/2' fall=1 td=470n
.meas tran resolve_pos_ns param='1e9*(set_pos - ph1d_rise_pos)'
.meas tran resolve_neg_ns param='1e9*(set_neg - ph1d_rise_neg)'
.meas tran resolve_ns param='max(resolve_pos_ns, resolve_neg_ns)'

* Each decision is read late in the following phase 2, with the DAC select that it drives.
.meas tran v_pos find v(xdut.decision) at=460n
.meas tran v_neg find v(xdut.decision) at=615n
.meas tran dacp_pos find v(dacp) at=460n
.meas tran dacn_pos find v(dacn) at=460n
.meas tran dacp_neg find v(dacp) at=615n
.meas tran dacn_neg find v(dacn) at=615n
.meas tran decision_pos param='v_pos > vdd/2 ? 1 : 0'
.meas tran decision_neg param='v_neg > vdd/2 ? 1 : 0'
.meas tran dac_pos param='(dacp_pos > vdd/2) && (dacn_pos < vdd/2) ? 1 : 0'
.meas tran dac_neg param='(dacn_neg > vdd/2) && (dacp_neg < vdd/2) ? 1 : 0'

* DOUT
.meas tran clk_fall_pos when v(clk)='vdd/2' fall=1 td=390n
.meas tran clk_fall_neg when v(clk)='vdd/2' fall=1 td=550n
.meas tran dout_rise when v(dout)='vdd/2' rise=1 td=390n
.meas tran dout_fall when v(dout)='vdd/2' fall=1 td=550n
.meas tran dout_rise_ns param='1e9*(dout_rise - clk_fall_pos)'
.meas tran dout_fall_ns param='1e9*(dout_fall - clk_fall_neg)'
.meas tran dout_delay_ns param='max(dout_rise_ns, dout_fall_ns)'
.meas tran dout_delay_min_ns param='min(dout_rise_ns, dout_fall_ns)'

* SUPPLY
.meas tran idd avg i(vdd) from=166.75n to=479.25n
.meas tran idd_ua param='-1e6*idd'

.end
