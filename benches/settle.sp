dsm_integrator1 settling at the worst step, u = +0.5 with v = -1 and its mirror, from delayed phase 2 rising
.options num_threads=1 klu
.include $ROOT/spice/dsm_trim_code.sp
.include $ROOT/spice/dsm_integrator1.sp
.include $ROOT/spice/dsm_integrator2.sp

* The clock runs 20 normal cycles, so that the bias and both CMFBs settle while x1 is held:
* before the step the input is u = -v, so 0.25 (u - v) adds nothing. The first cycle leaves x1
* at about +0.25 V for both polarities (0.249 V at tt, 0.21 V at ss_cold at the end of phase 2),
* and the step starts from there. The 21st cycle samples u = +0.5 (or -0.5) and then holds
* phase 2 open for 300 ns, so that its end carries the settled value. The record ends on that
* phase 2, and dsm.post settle takes the last phase 2 of the record as the step, timed from its
* delayed phase 2 rising edge.
.param polarity = 1
.param ramp = 1u
.param clock_start = 2u
.param period = 156.25n
.param low_half = 75n
.param edge = 1n
.param cycles = 20
.param t_step = {clock_start + cycles*period}
.param hold = 300n
.param t_end = {t_step + period - low_half + hold}
.param input_cm = {(vrefp + vrefn)/2}
.param fs = {vrefp - vrefn}
.param u_before = {-polarity}
.param u_step = {0.5*polarity}

* SUPPLY, REFERENCE AND TRIM
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference_p refp_source 0 pwl(0 0 {ramp} {vrefp})
rreference_p refp_source refp 20
vreference_n refn_source 0 pwl(0 0 {ramp} {vrefn})
rreference_n refn_source refn 20
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*trim_bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*trim_bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*trim_bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*trim_bit3})

* INPUT: steps in the middle of the phase 2 before the step cycle, when the bottom plate is on the reference
vinput_p inp_source 0 pwl(0 0 {ramp} {input_cm + u_before*fs/2} {t_step - 40n} {input_cm + u_before*fs/2} {t_step - 39n} {input_cm + u_step*fs/2})
rinput_p inp_source inp 200
vinput_n inn_source 0 pwl(0 0 {ramp} {input_cm - u_before*fs/2} {t_step - 40n} {input_cm - u_before*fs/2} {t_step - 39n} {input_cm - u_step*fs/2})
rinput_n inn_source inn 200

* CLOCK
* 21 cycles with the 75.0 ns low half at vdd/2 (48 % duty), so phase 2 gets the short half as in
* the clock generator's bench. CLK then stays low for the held phase 2 and rises at t_end to end it.
vclock_run clk_mid 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period - low_half - edge} {period} {cycles + 1})
vclock_end clk_source clk_mid pulse(0 {vdd} {t_end} {edge} {edge} 1u 2u)
rclock clk_source clk 50

* COMPARATOR INPUTS: x2 held at -polarity*0.1 V, so the latch gives v = -polarity in every phase 2
vx2p x2p 0 pwl(0 0 {ramp} {input_cm - polarity*0.05})
vx2n x2n 0 pwl(0 0 {ramp} {input_cm + polarity*0.05})

* THE BLOCKS AROUND INTEGRATOR 1, AS IN dsm_modulator
xbias vdd 0 trim0 trim1 trim2 trim3 vbn vbsh dsm_bias
xrefdiv refp refn vcmo vcmi 0 dsm_refdiv
xclkgen vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dsm_clkgen
xcomparator vdd 0 x2p x2n ph1d ph2d dout dacp dacpb dacn dacnb dsm_comparator
xint1 vdd 0 inp inn o1p o1n refp refn vcmo vcmi vbn vbsh
+ ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb dsm_integrator1
xint2 vdd 0 o1p o1n o2p o2n refp refn vcmo vcmi vbn vbsh
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb dsm_integrator2
xwire_o1p o1p 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load, as in dsm_modulator
xwire_o1n o1n 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load, as in dsm_modulator
xdout_load dout 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* A 0.5 ns step cap and KLU in place of 0.2 ns and the default solver take a third of the
* time points and moved settle_ns by 0.06 ns at tt and 0.01 ns at ss_cold, and the residue at
* the window end by 0.0004 % of the step. A 1 ns cap moved settle_ns by 0.11 ns.
.tran 0.2n {t_end + 40n} 0 0.5n uic

.control
save v(ph2) v(ph2d) v(o1p) v(o1n)
set wr_singlescale
set wr_vecnames

* u = +0.5 with v = -1
alterparam polarity = 1
reset
run
let ph2 = v(ph2)
let ph2d = v(ph2d)
let o1p = v(o1p)
let o1n = v(o1n)
wrdata settle_pos.txt ph2 ph2d o1p o1n

* u = -0.5 with v = +1
alterparam polarity = -1
reset
run
let ph2 = v(ph2)
let ph2d = v(ph2d)
let o1p = v(o1p)
let o1n = v(o1n)
wrdata settle_neg.txt ph2 ph2d o1p o1n
.endc
.end
