dsm_tgate on-resistance over the signal range
.options num_threads=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vsig a 0 0.9
vprobe b a 1m
x1 a b en enb vdd 0 dsm_tgate

.control
dc vsig 0.4 1.4 0.01
let ron = -1m / i(vprobe)
let ron_ohm = vecmax(ron)
echo "ron_ohm = $&ron_ohm"
.endc
.end
