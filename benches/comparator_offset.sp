dsm_comparator input offset by bisection, behind dsm_clkgen
.options num_threads=1
.param big = 0.1
.param test_high = 0
.param test_low = 0

* SUPPLIES
vddck vddck 0 {vdd}
vdd vdd 0 {vdd}
vcm mid 0 0.9

* CLOCK AND PHASES
* CLK rises at 10.0, 166.25, 322.5 and 478.75 ns, and each rise starts a decision.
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
* The comparator can remember its last bit, so each test input follows a decision of known
* sign: +100 mV, test_high, -100 mV, test_low. The input steps in phase 2.
vdiff diff 0 pwl(0 {big} 120n {big} 121n {test_high} 280n {test_high} 281n {-big} 430n {-big} 431n {test_low})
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

.control
save v(vdd) v(xdut.decision)

* BISECTION
* Ten trials halve the +-50 mV bracket down to 0.098 mV. Vectors do not survive into the
* next transient's plot, so the bracket is kept in shell variables. Each trial is echoed
* without an equals sign, with the decisions read late in each phase 1, and dsm.post offset
* checks the whole record and prints the figures.
set high_below = -50
set high_above = 50
set low_below = -50
set low_above = 50
set trial = 0
repeat 10
  let trial = $trial
  let high_below = $high_below
  let high_above = $high_above
  let low_below = $low_below
  let low_above = $low_above
  let mv_high = (high_below + high_above) / 2
  let mv_low = (low_below + low_above) / 2
  let volts_high = mv_high / 1000
  let volts_low = mv_low / 1000
  alterparam test_high = $&volts_high
  alterparam test_low = $&volts_low
  reset
  tran 10p 555n 0 50p

  let decision = v(xdut.decision)
  let level = 0.5 * vecmax(v(vdd))
  let window = (time ge 75n) * (time le 85n)
  let before_high = (mean(window * decision) / mean(window)) gt level
  let window = (time ge 230n) * (time le 240n)
  let bit_high = (mean(window * decision) / mean(window)) gt level
  let window = (time ge 385n) * (time le 395n)
  let before_low = (mean(window * decision) / mean(window)) gt level
  let window = (time ge 540n) * (time le 550n)
  let bit_low = (mean(window * decision) / mean(window)) gt level
  echo "offset_trial $&trial $&before_high $&mv_high $&bit_high $&before_low $&mv_low $&bit_low"

  if bit_high
    let high_above = mv_high
  else
    let high_below = mv_high
  end
  if bit_low
    let low_above = mv_low
  else
    let low_below = mv_low
  end
  set high_below = "$&high_below"
  set high_above = "$&high_above"
  set low_below = "$&low_below"
  set low_above = "$&low_above"
  let trial = trial + 1
  set trial = "$&trial"
end
.endc
.end
