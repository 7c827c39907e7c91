nine units of one nfet_01v8_lvt against one instance with m=9 mult=9 and against w=45 nf=9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.options num_threads=1

vgate g 0 0.7
vunits d_units 0 0.9
vmerged d_merged 0 0.9
vplain d_plain 0 0.9
vfingers d_fingers 0 0.9

* UNITS
xu1 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu5 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu6 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu7 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu8 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu9 d_units g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* MERGED
xmerged d_merged g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xplain d_plain g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9
xfingers d_fingers g 0 0 sky130_fd_pr__nfet_01v8_lvt w=45 l=0.9 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22

.control
op
let units = -i(vunits)
let merged = -i(vmerged)
let plain = -i(vplain)
let fingers = -i(vfingers)
echo "units = $&units"
echo "merged = $&merged"
echo "plain = $&plain"
echo "fingers = $&fingers"
.endc
.end
