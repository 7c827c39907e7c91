dsm_clkgen timing with switch loads
.options num_threads=1

* SUPPLIES
vdd vdd 0 {vdd}
vcm mid 0 0.9

* CLOCK
* Two periods per repeat, high half long then short, so that each phase
* gets one 75.0 ns half (48 % duty) in the measured pattern.
vclk clksrc 0 pwl(0 0 10n 0 11n {vdd} 91.25n {vdd} 92.25n 0 166.25n 0 167.25n {vdd}
+ 241.25n {vdd} 242.25n 0 322.5n 0) r=10n
rclk clksrc clk 50

xdut vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dsm_clkgen

* SWITCH LOADS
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
xload1 ph1 ph1b vdd mid phase_load
xload1d ph1d ph1db vdd mid phase_load
xload2 ph2 ph2b vdd mid phase_load
xload2d ph2d ph2db vdd mid phase_load

.tran 10p 580n

* EDGES OF THE MEASURED PATTERN
* The pattern starts at 322.5 ns. Phase 2 has the 75.0 ns half from 404.25 ns,
* phase 1 from 479.25 ns.
.meas tran ph1_fall when v(ph1)='vdd/2' fall=1 td=400n
.meas tran ph1b_rise when v(ph1b)='vdd/2' rise=1 td=400n
.meas tran ph1d_fall when v(ph1d)='vdd/2' fall=1 td=400n
.meas tran ph1db_rise when v(ph1db)='vdd/2' rise=1 td=400n
.meas tran ph2_rise when v(ph2)='vdd/2' rise=1 td=400n
.meas tran ph2b_fall when v(ph2b)='vdd/2' fall=1 td=400n
.meas tran ph2d_rise when v(ph2d)='vdd/2' rise=1 td=400n
.meas tran ph2db_fall when v(ph2db)='vdd/2' fall=1 td=400n
.meas tran ph2_fall when v(ph2)='vdd/2' fall=1 td=470n
.meas tran ph2b_rise when v(ph2b)='vdd/2' rise=1 td=470n
.meas tran ph2d_fall when v(ph2d)='vdd/2' fall=1 td=470n
.meas tran ph2db_rise when v(ph2db)='vdd/2' rise=1 td=470n
.meas tran ph1_rise when v(ph1)='vdd/2' rise=1 td=470n
.meas tran ph1b_fall when v(ph1b)='vdd/2' fall=1 td=470n
.meas tran ph1d_rise when v(ph1d)='vdd/2' rise=1 td=470n
.meas tran ph1db_fall when v(ph1db)='vdd/2' fall=1 td=470n
.meas tran ph1_fall2 when v(ph1)='vdd/2' fall=1 td=540n
.meas tran ph1b_rise2 when v(ph1b)='vdd/2' rise=1 td=540n

* TRANSITION TIMES, 10 TO 90 %
.meas tran tr_ph1 trig v(ph1) val='0.1*vdd' rise=1 td=470n targ v(ph1) val='0.9*vdd' rise=1 td=470n
.meas tran tf_ph1 trig v(ph1) val='0.9*vdd' fall=1 td=400n targ v(ph1) val='0.1*vdd' fall=1 td=400n
.meas tran tr_ph1b trig v(ph1b) val='0.1*vdd' rise=1 td=400n targ v(ph1b) val='0.9*vdd' rise=1 td=400n
.meas tran tf_ph1b trig v(ph1b) val='0.9*vdd' fall=1 td=470n targ v(ph1b) val='0.1*vdd' fall=1 td=470n
.meas tran tr_ph1d trig v(ph1d) val='0.1*vdd' rise=1 td=470n targ v(ph1d) val='0.9*vdd' rise=1 td=470n
.meas tran tf_ph1d trig v(ph1d) val='0.9*vdd' fall=1 td=400n targ v(ph1d) val='0.1*vdd' fall=1 td=400n
.meas tran tr_ph1db trig v(ph1db) val='0.1*vdd' rise=1 td=400n targ v(ph1db) val='0.9*vdd' rise=1 td=400n
.meas tran tf_ph1db trig v(ph1db) val='0.9*vdd' fall=1 td=470n targ v(ph1db) val='0.1*vdd' fall=1 td=470n
.meas tran tr_ph2 trig v(ph2) val='0.1*vdd' rise=1 td=400n targ v(ph2) val='0.9*vdd' rise=1 td=400n
.meas tran tf_ph2 trig v(ph2) val='0.9*vdd' fall=1 td=470n targ v(ph2) val='0.1*vdd' fall=1 td=470n
.meas tran tr_ph2b trig v(ph2b) val='0.1*vdd' rise=1 td=470n targ v(ph2b) val='0.9*vdd' rise=1 td=470n
.meas tran tf_ph2b trig v(ph2b) val='0.9*vdd' fall=1 td=400n targ v(ph2b) val='0.1*vdd' fall=1 td=400n
.meas tran tr_ph2d trig v(ph2d) val='0.1*vdd' rise=1 td=400n targ v(ph2d) val='0.9*vdd' rise=1 td=400n
.meas tran tf_ph2d trig v(ph2d) val='0.9*vdd' fall=1 td=470n targ v(ph2d) val='0.1*vdd' fall=1 td=470n
.meas tran tr_ph2db trig v(ph2db) val='0.1*vdd' rise=1 td=470n targ v(ph2db) val='0.9*vdd' rise=1 td=470n
.meas tran tf_ph2db trig v(ph2db) val='0.9*vdd' fall=1 td=400n targ v(ph2db) val='0.1*vdd' fall=1 td=400n

* FIGURES
* A gap ends at the earlier edge of a phase pair and starts at the later one.
.meas tran gap12 param='min(ph2_rise, ph2b_fall) - max(ph1d_fall, ph1db_rise)'
.meas tran gap21 param='min(ph1_rise, ph1b_fall) - max(ph2d_fall, ph2db_rise)'
.meas tran gap_ns param='1e9*min(gap12, gap21)'
.meas tran gap_max_ns param='1e9*max(gap12, gap21)'
.meas tran delay1 param='ph1d_fall - ph1_fall'
.meas tran delay2 param='ph2d_fall - ph2_fall'
.meas tran bottom_plate_delay_ns param='1e9*min(delay1, delay2)'
.meas tran bottom_plate_delay_max_ns param='1e9*max(delay1, delay2)'
.meas tran window2 param='min(ph2_fall, ph2b_rise) - max(ph2d_rise, ph2db_fall)'
.meas tran window1 param='min(ph1_fall2, ph1b_rise2) - max(ph1d_rise, ph1db_fall)'
.meas tran window_ns param='1e9*min(window1, window2)'
.meas tran skew1 param='max(abs(ph1_fall - ph1b_rise), abs(ph1_rise - ph1b_fall))'
.meas tran skew1d param='max(abs(ph1d_fall - ph1db_rise), abs(ph1d_rise - ph1db_fall))'
.meas tran skew2 param='max(abs(ph2_fall - ph2b_rise), abs(ph2_rise - ph2b_fall))'
.meas tran skew2d param='max(abs(ph2d_fall - ph2db_rise), abs(ph2d_rise - ph2db_fall))'
.meas tran skew_ns param='1e9*max(max(skew1, skew1d), max(skew2, skew2d))'
.meas tran edge_true param='max(max(max(tr_ph1, tf_ph1), max(tr_ph1d, tf_ph1d)), max(max(tr_ph2, tf_ph2), max(tr_ph2d, tf_ph2d)))'
.meas tran edge_comp param='max(max(max(tr_ph1b, tf_ph1b), max(tr_ph1db, tf_ph1db)), max(max(tr_ph2b, tf_ph2b), max(tr_ph2db, tf_ph2db)))'
.meas tran edge_ns param='1e9*max(edge_true, edge_comp)'
.meas tran idd avg i(vdd) from=322.5n to=479n
.meas tran idd_ua param='-1e6*idd'

.end
