dsm_tgate on-resistance
.options num_threads=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vsig a 0 0.9
vprobe b a 1m
x1 a b en enb vdd 0 dsm_tgate

.control
dc vsig 0.4 1.4 0.01
let ron = -1m/i(vprobe)
meas dc ron_0v4_ohm find ron at=0.4
meas dc ron_0v9_ohm find ron at=0.9
meas dc ron_1v4_ohm find ron at=1.4
let worst = vecmax(ron)
echo "ron_ohm = $&worst"
.endc
.end
