dsm_modulator with a -6 dBFS sine on bin 7 of 4096 counted bits, from a supply ramp
.options num_threads=1
.include $ROOT/spice/dsm_trim_code.sp
.include $ROOT/spice/dsm_integrator1.sp
.include $ROOT/spice/dsm_integrator2.sp
.include $ROOT/spice/dsm_modulator.sp

* Supply, reference, clock, trim and output load are those of the loop decks, and the bits are
* counted from the same cycle. Bin 7 is the one nearest 1/5 of the band whose window bins clear
* those of DC, since 1/5 of the band is bin 3.2 at 4096 bits.
.param ramp = 1u
.param clock_start = 2u
.param period = 156.25n
.param low_half = 75n
.param edge = 1n
.param warmup = 96 $ equal to FIRST_BIT in dsm.post
.param bits = 4096
.param tone_bin = 7
.param stop = {clock_start + (warmup + bits)*period}
.param input_cm = {(vrefp + vrefn)/2}
.param amplitude = {0.5*(vrefp - vrefn)} $ differential peak, -6 dBFS
.param frequency = {tone_bin/(bits*period)}

* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference_p refp_source 0 pwl(0 0 {ramp} {vrefp})
rreference_p refp_source refp 20
vreference_n refn_source 0 pwl(0 0 {ramp} {vrefn})
rreference_n refn_source refn 20

* INPUT
vinput_cm_p inp_cm 0 pwl(0 0 {ramp} {input_cm})
vinput_p inp_source inp_cm sin(0 {amplitude/2} {frequency})
rinput_p inp_source inp 200
vinput_cm_n inn_cm 0 pwl(0 0 {ramp} {input_cm})
vinput_n inn_source inn_cm sin(0 {-amplitude/2} {frequency})
rinput_n inn_source inn 200

* TRIM CODE
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*trim_bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*trim_bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*trim_bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*trim_bit3})

* CLOCK
vclock clk_source 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period - low_half - edge} {period})
rclock clk_source clk 50

xmod vdd 0 clk inp inn refp refn trim0 trim1 trim2 trim3 dout dsm_modulator
xdout_load dout 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

.options klu
.tran 1n {stop} 0 5n uic

.control
save v(clk) v(dout)
run
let clk = v(clk)
let dout = v(dout)
set wr_singlescale
set wr_vecnames
wrdata tone.txt clk dout
.endc
.end
