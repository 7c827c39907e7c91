dsm_bias shunt-to-tail ratio k at trim codes 0, 9 and 15
.options num_threads=1
.param bit0=0 bit1=0 bit2=0 bit3=0

* SUPPLY AND TRIM CODE
vsupply vdd 0 {vdd}
vcore vcore vdd 0
vtrim0 trim0 0 {bit0 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim2 trim2 0 {bit2 * vdd}
vtrim3 trim3 0 {bit3 * vdd}
xbias vcore 0 trim0 trim1 trim2 trim3 vbn vbsh dsm_bias

* GATE AND WIRE LOAD OF TWO OTAS
xloadn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xloadp vbsh 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* BENCH MIRRORS
* one tail unit of 6.7 uA at tt, the current of one pair side over nine
xtail dtail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vtail dtail 0 0.35
* one shunt finger, the shunt of one pair side over nine
xshunt dshunt vbsh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vshunt dshunt 0 {vdd - 1.0}

.control
op
let k_code0 = i(vshunt) / (-i(vtail))
echo "k_code0 = $&k_code0"

alterparam bit0 = 1
alterparam bit3 = 1
reset
op
let k_code9 = i(vshunt) / (-i(vtail))
let i_tail_ua = -1e6 * i(vtail)
let i_supply_ua = -1e6 * i(vcore)
echo "k_code9 = $&k_code9"
echo "i_tail_ua = $&i_tail_ua"
echo "i_supply_ua = $&i_supply_ua"

alterparam bit1 = 1
alterparam bit2 = 1
reset
op
let k_code15 = i(vshunt) / (-i(vtail))
echo "k_code15 = $&k_code15"
.endc
.end
