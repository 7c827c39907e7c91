.include $ROOT/spice/dsm_trim_code.sp
.include $ROOT/spice/dsm_integrator1.sp
.include $ROOT/spice/dsm_integrator2.sp
.include $ROOT/spice/dsm_modulator.sp

.param ramp = 1u
.param clock_start = 2u
.param period = 156.25n
.param low_half = 75n
.param edge = 1n
.param warmup = 96 $ equal to FIRST_BIT in dsm.post
.param bits = 256
.param stop = {clock_start + (warmup + bits)*period}
.param input_cm = {(vrefp + vrefn)/2}
.param input_diff = {u*(vrefp - vrefn)}

* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference_p refp_source 0 pwl(0 0 {ramp} {vrefp})
rreference_p refp_source refp 20
vreference_n refn_source 0 pwl(0 0 {ramp} {vrefn})
rreference_n refn_source refn 20

* INPUT
vinput_p inp_source 0 pwl(0 0 {ramp} {input_cm + input_diff/2})
rinput_p inp_source inp 200
vinput_n inn_source 0 pwl(0 0 {ramp} {input_cm - input_diff/2})
rinput_n inn_source inn 200

* TRIM CODE
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*trim_bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*trim_bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*trim_bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*trim_bit3})

* CLOCK
* The low half is the 75.0 ns one at vdd/2 (48 % duty), so phase 2 gets the short half as in the
* clock generator's bench.
vclock clk_source 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period - low_half - edge} {period})
rclock clk_source clk 50

xmod vdd 0 clk inp inn refp refn trim0 trim1 trim2 trim3 dout dsm_modulator
xdout_load dout 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* The run starts from all nodes at 0 V with every source at 0 V, so no operating point is needed.
* The clock's breakpoints and the truncation error set the step near the edges. The 5 ns cap bounds
* it only in the settled part of each phase, where a 10 ns cap moves OTA 1's CM by 8 mV.
.options klu
.tran 1n {stop} 0 5n uic

.control
save v(clk) v(dout) v(xmod.ph1) v(xmod.ph2) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
+ i(vsupply) i(vreference_p) i(vreference_n) v(inp_source) v(inn_source) v(refp_source) v(refn_source)
run

* RECORD FOR THE POST
let clk = v(clk)
let dout = v(dout)
let ph1 = v(xmod.ph1)
let ph2 = v(xmod.ph2)
let o1p = v(xmod.o1p)
let o1n = v(xmod.o1n)
let o2p = v(xmod.o2p)
let o2n = v(xmod.o2n)
let ivdd = -i(vsupply)
let ivrefp = -i(vreference_p)
let ivrefn = -i(vreference_n)
set wr_singlescale
set wr_vecnames
wrdata mod.txt clk dout ph1 ph2 o1p o1n o2p o2n ivdd ivrefp ivrefn

* APPLIED INPUT
let last = length(time) - 1
let input = v(inp_source)[last] - v(inn_source)[last]
let scale = v(refp_source)[last] - v(refn_source)[last]
let u_applied = input / scale
echo "u_applied = $&u_applied"

* RUN COST
rusage tranpoints
rusage
.endc
