# dsm_clkgen: 54 transistors in place of 152

## What was wrong

A whole-modulator record costs about 13 ms a time point, roughly in proportion to the transistor count, and more than half of the transistors outside the OTAs were logic. The clock generator alone had 152. It built the non-overlap from cross-coupled NOR gates with a feedback chain of four minimum inverters, each loaded with an L = 2 um PMOS, and each bottom-plate delay from a chain of six minimum inverters loaded with L = 1 um PMOS. Every one of the eight phase lines had its own three-stage taper and a cross-coupled pair to align it with its complement.

## Design

Each phase now has one delay element for the non-overlap gap and one for the bottom-plate delay, and both are built the same way:
- A gate pulls its output down through a `res_high_po` resistor and up directly, so only the edge that must wait is slow.
- The slow node is loaded by a PMOS whose source, drain and body are at VDD. Its gate capacitance is large only below VDD minus the PMOS threshold, so where the threshold is high (ss, 1.62 V) the node sees less capacitance over the part of the ramp that counts.
- The ramp is received by an inverter with a strong NMOS and a weak PMOS, which trips near the NMOS threshold. A falling ramp to a threshold that rises with the process corner and does not scale with VDD takes less of the RC time at ss and 1.62 V than at ff and 1.98 V.

The three effects pull against the transistor spread, so the gap varies by 1.6 times over the five corners and the bottom-plate delay by 1.6 times, against 1.9 times in the old cell.

The gap comes from a NAND of the clock (or its inverse) and the other phase's delayed complement. Its series pull-down has a 43 kohm resistor and a 3 um x 2.5 um PMOS load, and its parallel pull-ups end the phase at once. The bottom-plate delay is one inverter per delayed phase with a 13 kohm resistor in its pull-down and a 3 um x 2.4 um PMOS load, and a fast pull-up, so the delayed phase starts with its phase and ends 0.6 to 0.9 ns after it. The undelayed and delayed lines have the same two-stage drivers (6/2 um for a true line, 2.52/0.84 and 9/3 um for a complement), so the two bottom-plate delays of a phase agree within 0.02 ns. The feedback is taken from the PH1DB and PH2DB lines themselves, so the gap holds whatever their load is.

| Item | Old | New |
|---|---|---|
| Transistors | 152 | 54 (4 of them PMOS loads) |
| Resistors | 0 | 4 `res_high_po_0p35` |
| Gates on each phase line | 3-stage taper and alignment pair | 2-stage driver |

## Figures

`signoff sim signoff/dsm.toml clkgen --corner C` at every corner, with the bench unchanged (12 switches and 100 fF on each phase line). Old is the cell at 967e5e0, new the cell at 73b37dd.

| Corner | gap_min_ns old | new | gap_max_ns old | new | bpdelay_min_ns old | new | bpdelay_max_ns old | new | window_ns old | new | idd_ua old | new |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.040 | 2.067 | 2.040 | 2.068 | 0.687 | 0.682 | 0.689 | 0.691 | 72.17 | 71.77 | 35.7 | 31.2 |
| ss_cold | 2.964 | 2.772 | 2.964 | 2.773 | 0.988 | 0.921 | 0.989 | 0.930 | 70.94 | 70.78 | 30.4 | 26.9 |
| ss_hot | 2.897 | 2.619 | 2.897 | 2.620 | 0.990 | 0.853 | 0.992 | 0.862 | 71.01 | 70.97 | 33.7 | 29.8 |
| ff_cold | 1.558 | 1.742 | 1.558 | 1.742 | 0.523 | 0.572 | 0.526 | 0.583 | 72.80 | 72.26 | 38.2 | 33.2 |
| ff_hot | 1.581 | 2.077 | 1.581 | 2.077 | 0.546 | 0.654 | 0.549 | 0.663 | 72.76 | 71.85 | 44.3 | 39.0 |

The budgets are a gap of 1.5 ns or more and 3 ns or less, a bottom-plate delay of 0.5 to 1 ns and a window of 70 ns or more. The new cell leaves 0.24 ns of gap at ff_cold and 0.23 ns at ss_cold, where the old one left 0.06 and 0.04 ns, and 0.07 ns of bottom-plate delay at both ends, where the old one left 0.02 and 0.01 ns. The window is 0.16 ns shorter at ss_cold (70.78 ns), because the delayed phase 2 now starts two gate delays after phase 2 instead of with it.

## Attempts

Every attempt below was run at tt, ss_cold and ff_cold with prototype netlists of the same topology family.

| Delay element | gap ss_cold / ff_cold | Spread | bpdelay ss_cold / ff_cold | Spread |
|---|---|---|---|---|
| NOR with a resistor in its series pull-up, MIM load, received by the drivers | 3.87 / 1.69 ns | 2.29 | 1.44 / 0.55 ns | 2.61 |
| NAND with a resistor in its series pull-down, MIM load, low-threshold receiver | 3.23 / 1.54 ns | 2.09 | 1.31 / 0.63 ns | 2.07 |
| The same with a PMOS load in place of the MIM | 2.76 / 1.73 ns | 1.59 | 0.98 / 0.56 ns | 1.76 |
| The same with the delayed receiver's PMOS at 1.68 um instead of 0.84 um | 2.76 / 1.73 ns | 1.59 | 0.84 / 0.51 ns | 1.65 |

A MIM load makes the spread worse, since the kit's MIM capacitance is 16 % high at the slow corners and 14 % low at the fast ones, the same way as the transistors. The `res_high_po` resistance moves by +8 % and -13 % at ss_cold and ff_cold, so the resistor is kept at 43 kohm and 13 kohm and the PMOS load carries the compensation.

## Whole-modulator record

One `mod_pos` record at tt (+0.5 of full scale, extracted OTA, decks at code 11). The run through `signoff sim signoff/dsm.toml mod_pos --corner tt` on the old cell stopped at the bench's 30-minute limit with 29.3 CPU-minutes spent, on a machine whose cores were shared with other simulations. Both records below were therefore run from a copy of that run's deck and cells with `ngspice -b`, at the same time, and their figures taken with `python3 -m dsm.post mod`. The CPU time per point (35 to 37 ms) is nearly three times the 13 ms of an idle machine, so only the ratio carries over.

| Figure | Old clock generator | New clock generator |
|---|---|---|
| Time points | 57,075 | 48,816 |
| CPU time | 2132 s | 1683 s |
| density_pct | 75 | 75 |
| cm_error_mv | 6.88 | 6.96 |
| cm_peak_mv | 44.8 | 45.4 |
| power_mw | 0.724 | 0.716 |

The record costs 21 % less CPU time. A point costs 8 % less, and the solver took 14 % fewer points.

The clock generator also holds its budgets at the five crossings of `crossings/dsm_crossings.toml` (`signoff sim` with `--samples 0`): the gap reads 1.83 to 2.64 ns, the bottom-plate delay 0.61 to 0.83 ns and the window 71.1 ns or more.

## Withdrawn: the settle step takes seven times the Newton iterations

The 54-transistor cell is not in the design. The `settle` deck runs the whole loop with a 0.5 ns step cap, and with the new cell each time point took about seven times the Newton iterations of the old one. We ran six cycles of the settle deck at ss_cold (merged extraction of the OTA, 67-transistor comparator) with `ngspice -b` and `rusage all`, the two cells side by side:

| Step cap | Cell | Transient iterations | Time points | CPU time |
|---|---|---|---|---|
| 0.5 ns | 152 transistors | 22,214 | 7,713 | 45 s |
| 0.5 ns | 54 transistors | 155,614 | 9,987 | 207 s |
| 5 ns | 152 transistors | 8,455 | 1,956 | 25 s |
| 5 ns | 54 transistors | 12,148 | 1,668 | 20 s |

Up to the first clock edge (1.9 us, supply ramp and idle) the new cell already took 27,324 iterations against 8,992. With the 5 ns cap of the whole-modulator decks it is the cheaper cell, which is what the record above showed. The settle deck runs at every corner in three benches and in the Cs1 fault, so a full settle run at ss_cold took over 19 CPU-minutes and the cell would have cost CI far more than it saves in the records. The old cell is back at 152 transistors. The likely cause, the slow RC nodes of the resistor and PMOS-load delays under a forced small step, has not been isolated.
