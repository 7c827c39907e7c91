dsm_clkgen phase timing with switch loads
.options num_threads=1

* SUPPLIES
* The loads have their own supply so that idd_ua is the clock generator alone.
vdd vdd 0 {vdd}
vddload vddload 0 {vdd}
vcm mid 0 0.9

* CLOCK
* The low half is the 75.0 ns one (48 % duty), so phase 2 has the short half.
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 80.25n 156.25n)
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
* estimated wire load, 100 fF on each line
xcw1 en 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcw2 enb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
.ends
xload1 ph1 ph1b vddload mid phase_load
xload1d ph1d ph1db vddload mid phase_load
xload2 ph2 ph2b vddload mid phase_load
xload2d ph2d ph2db vddload mid phase_load

.control
save v(clk) v(vdd) i(vdd) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db)
tran 25p 340n 0 25p

* EDGES
* CLK falls at 248.0 ns (window A) and rises at 323.0 ns (window B). Each edge is
* searched as a rising crossing of sign * v, and must occur exactly once in its window.
let level = 0.5 * v(vdd)[0]
let points = length(time)
let t0 = time[0,points-2]
let t1 = time[1,points-1]
compose rising values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
let sign = 2 * rising - 1
let from = 245n + 75n * (vector(16) ge 8)
let edge = vector(16) * 0 - 1
let missing = 0
let index = 0
foreach node ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ph2 ph2b ph2d ph2db ph1 ph1b ph1d ph1db
  let y = sign[$&index] * v($node)
  let y0 = y[0,points-2]
  let y1 = y[1,points-1]
  let threshold = sign[$&index] * level
  let pick = (y0 lt threshold) * (y1 ge threshold) * (t0 gt from[$&index]) * (t0 lt from[$&index] + 13n)
  let count = mean(pick) * (points - 1)
  if abs(count - 1) lt 0.5
    let slope = y1 - y0 + (1 - pick)
    let crossing = t0 + (threshold - y0) / slope * (t1 - t0)
    let edge[$&index] = mean(pick * crossing) * (points - 1)
  else
    let missing = missing + 1
  end
  let index = index + 1
end

* FIGURES
* Phase 1 lines end (0 to 3) before phase 2 lines start (4 to 7), and the reverse.
let gap_min_ns = -1
let gap_max_ns = 1000
let bpdelay_min_ns = -1
let bpdelay_max_ns = 1000
let window_ns = -1
if missing eq 0
  let gap_a = vecmin(edge[4,7]) - vecmax(edge[0,3])
  let gap_b = vecmin(edge[12,15]) - vecmax(edge[8,11])
  let gap_min_ns = 1e9 * min(gap_a, gap_b)
  let gap_max_ns = 1e9 * max(gap_a, gap_b)
  compose delay values 0 0 0 0
  let delay[0] = edge[2] - edge[0]
  let delay[1] = edge[3] - edge[1]
  let delay[2] = edge[10] - edge[8]
  let delay[3] = edge[11] - edge[9]
  let bpdelay_min_ns = 1e9 * vecmin(delay)
  let bpdelay_max_ns = 1e9 * vecmax(delay)
  let window_ns = 1e9 * (min(edge[8], edge[9]) - max(edge[6], edge[7]))
end
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "bpdelay_min_ns = $&bpdelay_min_ns"
echo "bpdelay_max_ns = $&bpdelay_max_ns"
echo "window_ns = $&window_ns"

* SUPPLY, ONE PERIOD FROM CLK RISING AT 166.75 NS
let current = -i(vdd)
let inside = (t0 ge 166.75n) * (t1 le 323n)
let charge = mean(inside * (current[0,points-2] + current[1,points-1]) / 2 * (t1 - t0)) * (points - 1)
let idd_ua = 1e6 * charge / 156.25n
echo "idd_ua = $&idd_ua"
.endc
.end
