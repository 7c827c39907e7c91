# dsm_decimator: sinc^3 decimator by 32

The decimator is the first decimation stage behind the modulator. It takes DOUT at 6.4 MHz and gives 16-bit signed words at 200 kS/s through a third-order CIC filter (three integrators at the input rate, three combs at the output rate). DOUT high counts as +1 and low as -1, so a full-scale run of ones gives 32^3 = 32768. The registers are 17 bits wide, and the output saturates at +32767 and -32768. Only a run of 94 ones or more reaches the positive limit.

| Port | Direction | Function |
|---|---|---|
| `clk` | in | the modulator's CLK, DOUT is sampled on its rising edge |
| `rst_n` | in | synchronous reset, active low, clears every register |
| `dout` | in | modulator bit stream |
| `data[15:0]` | out | signed output word |
| `valid` | out | high for one clock with each new word |

| Register | Bits | Function |
|---|---|---|
| `integrator1` to `integrator3` | 17 each | integrators, wrapping |
| `comb1_delay` to `comb3_delay` | 17 each | comb delays, loaded once a word |
| `phase` | 5 | input sample count within a word |
| `data`, `valid` | 16, 1 | output |

The integrators wrap by design. The true comb output always fits in 17 bits, so the wrap cancels in the combs.

A word is loaded on the rising edge at which `phase` is 31, and `valid` is high for the clock after it. Counting the rising edges from the end of reset as 0, 1, 2 and so on, the word loaded on edge j is the sum of h[k] x[j-3-k] over the 94 taps of (1 + z^-1 + ... + z^-31)^3, with x = 0 before reset. The first word therefore comes 32 clocks after reset.

## Verification

We check the RTL with Icarus (`make decimator-bench`, `make decimator-reset`) and take it through the stock OpenROAD flow on sky130hd (`make decimator-flow`, about 3 minutes on one core). `make decimator` runs all three. In `signoff/dsm.toml` they are the command benches `decimator_bench`, `decimator_reset` and `decimator_flow`.

The bench compares every word with its own direct convolution with the 94-tap kernel, with its own saturation, and checks that `valid` comes exactly once every 32 clocks and that reset clears both outputs. It runs these streams:
- alternating bits, for which the kernel gives 0,
- 300 ones then 300 zeros, which must reach both +32767 and -32768 with no sign flip,
- a pseudo-random stream with a reset of five clocks in mid-word,
- the real-number model at +0.5 and -0.5 of full scale and with a 12.5 kHz tone at -6 dBFS, whose word mean and peaks must stand within 2 % of full scale (peaks within 1000 codes) of where the input puts them.

The reset test drives X on DOUT through reset and counts the output bits that are X or Z from the end of reset through the first word.

The planted fault `tests/faults/decimator_narrow_registers.patch` makes the registers 16 bits wide. The run of ones then reads -32768 and the bench must fail.

## Timing

The clock is 156.25 ns with 81.25 ns high and 75.0 ns low, as in the loop decks. DOUT leaves the comparator's flip-flop when delayed phase 1 falls, just after CLK falls, and is captured on the next CLK rising, so it has about 75 ns. Its input delays in `flow/dsm_decimator.sdc` count from CLK falling at the macro pin:

| Figure | Value | Source |
|---|---|---|
| Latest DOUT change | 2.907 ns | `dout_delay_ns` of `benches/comparator.sp` at ss_cold, schematic, with the 67-transistor comparator |
| Earliest DOUT change | 1.407 ns | `dout_delay_min_ns` of the same bench at ff_cold |

The flow times the slow corner (`ss_100C_1v60`) and the fast corner (`ff_n40C_1v95`) together, with a 5 % derate, early and late, and 0.2 ns of clock uncertainty. The kit has no Liberty at 1.62 V or 1.98 V, so these are the nearest. The fast corner at 1.95 V is a little slower than the top of the supply range, so the hold slack at 1.98 V will be slightly smaller than the figure below. No Liberty at 1.98 V was made to measure by how much. Repair after the clock tree is done by `flow/post_cts.tcl` with the SDC read again. After routing, `flow/report.tcl` extracts the parasitics twice (maximum RC for the slow corner, minimum for the fast) and reports the worst slack at each corner. `dsm/flow.py` takes the worse of the two and reads the violation count from the detailed routing log, which must agree with the routing DRC report.

## Results

From `signoff sim signoff/dsm.toml BENCH` at 1f14bca, with `model/dsm_model.sv` at a2828f9:

| Figure | Value |
|---|---|
| Bench failures | 0 (324 words) |
| Unknown outputs after reset | 0 |
| Setup slack | 61.36 ns at the slow corner (69.16 ns fast), DOUT to `integrator1` |
| Hold slack | 0.097 ns at the fast corner (0.764 ns slow), `data` register to itself |
| Routing violations | 0 |
| Cells, fill excluded | 1093 (124 flip-flops, 265 taps), 9179 um^2 of 19399 um^2 of core |
| Fault, 16-bit registers | 6 failures, the six words of the run of ones |
| Wall time | 1.4 s bench, 0.6 s reset test, 153 s flow |

The slack is set by the DOUT path, which runs through the carry chain of `integrator1`. Without the derate the same session gives 61.92 ns and 0.112 ns. The bench and the reset test also pass on the routed netlist (`6_final.v` with the kit's functional cell models), which was run once by hand and is not part of the benches.
