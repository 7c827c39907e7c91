# dsm_comparator: 67 transistors in place of 81

## What was wrong

The comparator held 81 transistors, most of them logic that every whole-modulator time point evaluates: two inverters on each regeneration node, an SR latch of NAND gates, sixteen transistors for each DAC select (a NAND, a transmission gate and a cross-coupled pair to align true and complement, and two drivers), and a master-slave flip-flop with its own clock buffers for DOUT.

## Design tried

The regenerative stage is unchanged, and so is the load on its two nodes. Each node drives one minimum inverter (0.84/0.42 um), whose input load does not depend on what the latch holds, so the decision memory described in "dsm_comparator: decisions that followed the previous bit" stays away. The inverters drive an SR latch of two NOR gates (1.68 um series PMOS, 0.42 um NMOS) instead of a second pair of inverters and a NAND latch.

Each DAC select is a NAND of PH2D and the decision followed by two inverters, the first driving the NMOS gates (2/0.84 um) and the second the PMOS gates (4/1.5 um), as the old drivers did. The complement lags by one inverter, which the switches tolerate.

The SR latch changes only while PH1D is high and holds while it is low, so it serves as the master of the DOUT register. The slave is one latch that passes the decision while PH1D is low and holds it with a weak keeper while PH1D is high, so DOUT still changes when PH1D falls, just after CLK falls. Its input gate is driven by PH1D itself on the PMOS and by one inverter on the NMOS, so it closes before the decision can move. With +-300 mV at the input at ff_cold the decision moved 0.27 ns after PH1D crossed mid-supply, and DOUT changed only after CLK fell (1.72 ns and 1.66 ns after).

| Part | Old | New |
|---|---|---|
| Regenerative stage | 11 | 11 |
| Buffers and SR latch | 16 | 12 |
| DAC selects | 32 | 16 |
| DOUT register | 22 | 12 |
| Total | 81 | 51 |

## Figures

`signoff sim signoff/dsm.toml comparator --corner C` at every corner, behind the 54-transistor clock generator (73b37dd) in both columns. Old is the comparator at 967e5e0 (and again at 30e7cac), new the one at 43a8b96. Every run decided +1 mV and -1 mV correctly and drove the DAC selects to match.

| Corner | resolve_ns old | new | dout_delay_min_ns old | new | dout_delay_ns old | new | idd_ua old | new |
|---|---|---|---|---|---|---|---|---|
| tt | 0.519 | 0.518 | 2.145 | 2.059 | 2.179 | 2.143 | 4.19 | 3.53 |
| ss_cold | 0.849 | 0.858 | 3.047 | 2.875 | 3.084 | 3.067 | 3.75 | 3.18 |
| ss_hot | 0.755 | 0.755 | 2.820 | 2.696 | 2.896 | 2.827 | 3.97 | 3.46 |
| ff_cold | 0.381 | 0.382 | 1.727 | 1.662 | 1.735 | 1.719 | 4.65 | 3.66 |
| ff_hot | 0.393 | 0.393 | 1.758 | 1.702 | 1.779 | 1.748 | 5.61 | 4.57 |

The decision is taken within 0.86 ns at every corner against the 20 ns budget. In the same deck at ss_hot and ff_cold, DACP falls 2.40 and 1.65 ns and DACPB rises 1.80 and 1.39 ns before PH1D rises, against the 0.5 ns margin of the plan.

## DOUT delay against the flow's budget

The decimator flow takes DOUT's input delay as 1.481 ns minimum (ff_cold) and 2.836 ns maximum (ss_hot) after CLK falls, from the comparator at 48785f9. With the 152-transistor clock generator and the old comparator, DOUT's delay reads 2.836 ns at ss_hot and 1.481 ns at ff_cold, but 2.923 ns at ss_cold, which is later than the maximum. The new clock generator ends PH1D later at the fast corners, and the new comparator is quicker after PH1D falls. Together they give 1.662 to 3.067 ns, within the minimum and 0.06 ns under the maximum at ss_hot, and still 0.23 ns over it at ss_cold. The budget needs its maximum taken at ss_cold.

## Why it was withdrawn

The block benches pass at every corner and at the five crossings, but a whole-modulator record shows a fault that they cannot. One `mod_pos` record at tt with both new cells (43a8b96, run from a copy of the signoff deck with `ngspice -b`, as in the clock generator's note) read density_pct 75, cm_error_mv 6.36 and power_mw 0.715, but cm_peak_mv 88.4 where the same record with the new clock generator and the old comparator read 45.4. OTA 1's output CM now dips to -44.6 mV on average and -86.5 mV at worst over the last 40 cycles, 1.5 ns after phase 2 starts, where it dipped -31.1 mV on average 19.6 ns after phase 2 starts. The dip comes with the DAC switches closing.

The old DAC select reaches its lines two stages after the NAND, with true and complement aligned by a transmission gate and a cross-coupled pair. The new one reaches the NMOS gates one stage after the NAND and the PMOS gates two stages after it, and the new clock generator starts PH2D only two gate delays after PH2. The Cs1 bottom plate is therefore likely to move before the top-plate switch of phase 2 is fully on, and through one device of the DAC switch at first. This is not yet confirmed by a probe of the switch nodes.

The comparator went back to 81 transistors (30e7cac).

## The cell kept

The cell at a0893dd keeps the old DAC select exactly as drawn (32 transistors) and takes the rest of the 51-transistor version: one isolation inverter per side, the NOR latch and the DOUT latch, 67 transistors in all. Its block figures equal the 51-transistor ones in the table above (resolve_ns, dout_delay_ns and dout_delay_min_ns within 0.001 ns at all five corners), and idd_ua reads 3.67 to 5.38 uA.

The same tt record with the new clock generator and this comparator read density_pct 75, cm_error_mv 6.92, cm_peak_mv 45.8 and power_mw 0.716 over 49,149 points in 1194 s of CPU time, on a machine less loaded than in the earlier records. OTA 1's output CM dips -31.1 mV on average and -33.0 mV at worst over the last 40 cycles, 19.3 ns after phase 2 starts, as with the old comparator, so the DAC select was the cause of the kick. A smaller DAC select must keep its lines aligned and as late as the old one, and be judged by this record's CM peak.

## Behind the 152-transistor clock generator

The 54-transistor clock generator was withdrawn (see its note), so the comparator runs behind the old one. `signoff sim signoff/dsm.toml comparator --corner C` at every corner on that tree decided +-1 mV correctly and drove the DAC selects to match:

| Corner | resolve_ns | dout_delay_min_ns | dout_delay_ns | idd_ua |
|---|---|---|---|---|
| tt | 0.518 | 1.858 | 1.942 | |
| ss_cold | 0.856 | 2.713 | 2.907 | 3.67 |
| ss_hot | 0.757 | 2.636 | 2.768 | 3.88 |
| ff_cold | 0.378 | 1.407 | 1.473 | 4.55 |
| ff_hot | 0.394 | 1.448 | 1.491 | 5.38 |

The decimator flow takes DOUT's input delays from this table, 1.407 ns at ff_cold and 2.907 ns at ss_cold.
