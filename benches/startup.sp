dsm_bias start-up from a 1 us and a 1 ms supply ramp, trim code 9
.options num_threads=1
.param ramp=1u

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* BIAS AT CODE 9
xbias vdd 0 vdd 0 0 vdd vbn vbsh dsm_bias

* GATE AND WIRE LOAD OF TWO OTAS
xloadn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xloadp vbsh 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* BENCH MIRRORS
* One tail unit of the OTA. Its current is 5.1 to 10.3 uA over the corners and the crossings of
* supply and temperature when the bias runs (make crossings at cefdbb0), and nA when it has not started,
* so a final current outside 2.5 to 15 uA fails the ramp.
xtail dtail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vtail dtail 0 0.35
xshunt dshunt vbsh vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vshunt dshunt 0 {vdd - 1.0}

.control
save v(vdd) i(vtail)

* 1 US RAMP, 30 US TO SETTLE
tran 2n 31u 0 10n
let ibias = -i(vtail)
let last = length(ibias) - 1
let supply_final = v(vdd)[last]
let supply_threshold = 0.9 * supply_final
let final_1us = ibias[last]
let current_threshold = 0.9 * final_1us
let i_final_1us_ua = 1e6 * final_1us
echo "i_final_1us_ua = $&i_final_1us_ua"
let time_1us_us = 1000
if final_1us > 2.5e-6 & final_1us < 15e-6
  let index = 1
  while v(vdd)[$&index] < supply_threshold
    let index = index + 1
  end
  let fraction = (supply_threshold - v(vdd)[$&index - 1]) / (v(vdd)[$&index] - v(vdd)[$&index - 1])
  let supply_time = time[$&index - 1] + fraction * (time[$&index] - time[$&index - 1])
  let index = last
  while ibias[$&index - 1] >= current_threshold | ibias[$&index] < current_threshold
    let index = index - 1
  end
  let fraction = (current_threshold - ibias[$&index - 1]) / (ibias[$&index] - ibias[$&index - 1])
  let current_time = time[$&index - 1] + fraction * (time[$&index] - time[$&index - 1])
  let time_1us_us = 1e6 * (current_time - supply_time)
  if time_1us_us < 0
    let time_1us_us = 0
  end
else
  echo "1 us ramp: the final bias current is outside 2.5 to 15 uA, so the bias has not started"
end
echo "time_1us_us = $&time_1us_us"

* 1 MS RAMP, 30 US TO SETTLE
alterparam ramp = 1m
reset
tran 100n 1.03m 0 200n
let ibias = -i(vtail)
let last = length(ibias) - 1
let supply_final = v(vdd)[last]
let supply_threshold = 0.9 * supply_final
let final_1ms = ibias[last]
let current_threshold = 0.9 * final_1ms
let i_final_1ms_ua = 1e6 * final_1ms
echo "i_final_1ms_ua = $&i_final_1ms_ua"
let time_1ms_us = 1000
if final_1ms > 2.5e-6 & final_1ms < 15e-6
  let index = 1
  while v(vdd)[$&index] < supply_threshold
    let index = index + 1
  end
  let fraction = (supply_threshold - v(vdd)[$&index - 1]) / (v(vdd)[$&index] - v(vdd)[$&index - 1])
  let supply_time = time[$&index - 1] + fraction * (time[$&index] - time[$&index - 1])
  let index = last
  while ibias[$&index - 1] >= current_threshold | ibias[$&index] < current_threshold
    let index = index - 1
  end
  let fraction = (current_threshold - ibias[$&index - 1]) / (ibias[$&index] - ibias[$&index - 1])
  let current_time = time[$&index - 1] + fraction * (time[$&index] - time[$&index - 1])
  let time_1ms_us = 1e6 * (current_time - supply_time)
  if time_1ms_us < 0
    let time_1ms_us = 0
  end
else
  echo "1 ms ramp: the final bias current is outside 2.5 to 15 uA, so the bias has not started"
end
echo "time_1ms_us = $&time_1ms_us"

let time_us = max(tran1.time_1us_us, time_1ms_us)
echo "time_us = $&time_us"
.endc
.end
