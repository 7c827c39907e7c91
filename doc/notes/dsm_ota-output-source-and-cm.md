# dsm_ota: output standing current, CM speed and tail headroom

## What failed

In the first cut the PMOS output is a 1:1 copy of the mirror diode, so each output stands at (1-k) of the half-tail, and the NMOS output device, which the CMFB drives, has the same small current. The `cmloop` bench read a CM time constant of 28.6 to 38.1 ns against the plan's 20 ns (38.05 ns at ff_cold, code 15, rerun at c6aca87). The CM rows missed at ff_hot (49.7 mV) and the first integrator settled to 0.1 % only at 75.6 ns at ss_cold.

## What was changed

- m5p and m5n, PMOS sources on VBSH at each output, carry k of the half-tail, so the standing current (m3 plus m5) no longer falls with (1-k) across the codes. They are 8 um long, because a short source undoes the 1/(1-k) gain of the shunt.
- m4p and m4n are 3 um long, for gain, and no larger than that (W = 6 um), because their gate capacitance divides the level-shift drive and the CM sense signal.
- The replica gains m5r and m4r is scaled to the new m4. The SC CMFB puts the output CM at VCMO plus the difference between the gate voltage that m4 needs and vbnr, so a replica that no longer matches the output stage is a static CM error.
- CM sense capacitors of 5 um squares and one lvt dummy on each NMOS gate, clocked by PH1B.
- VCMI moves from 0.75 to 0.80 V (tap 8 of 20 in `dsm_refdiv`). At ss_cold with 0.75 V the tail node stood at 70 mV during phase 2, so the tail was in triode and the input CM, which floats through Ci, fed the output CM back into the differential settling.

## Runs

Every run is `signoff sim signoff/dsm.toml BENCH --corner C` on the schematic, in a scratch copy of the tree with the OTA netlist edited, one corner at a time. Codes are the trimmed code for `trim` and the decks' code otherwise (12 before e76e5ad, 13 after).

| Variant | trim ss_hot | cmloop ff_cold | settle ss_cold | mod_pos ff_hot cm_error |
|---|---|---|---|---|
| first cut (c6aca87) | 52.1 dB, 90 MHz, code 12 | 38.1 ns | 75.6 ns | 49.7 mV |
| m5 L 2 W 18, m4 L 2 W 8 | 44.9 dB, code 11 | | | |
| m5 L 8 W 18, m4 L 4 W 16, sense 3.6 um | 53.5 dB, 84 MHz, code 12 | 35.3 ns (5 um sense) | | |
| m5 L 8 W 36, m4 L 4 W 16, sense 8 um, dummies | 53.2 dB, 67 MHz, code 14 | 17.9 ns | 87.2 ns | 163 mV |
| m5 L 8 W 36, m4 L 3 W 6, sense 5 um, dummies | 52.3 dB, 83 MHz, code 13 | 20.5 ns | 67.6 ns | |
| the same with the replica matched (m4r, m5r) | | | | 62.4 mV |
| the same with VCMI 0.80 V (e76e5ad) | 51.9 dB, 85 MHz, code 13 | | 70.0 ns | 52.2 mV |
| m5 W 54 | 50.7 dB, 86 MHz, code 13 | 18.6 ns | 68.1 ns | 43.5 mV |
| m5 W 54, sense 6 um | | | | 36.0 mV |
| m5 W 72 | | | | 37.2 mV |
| e76e5ad (m5 W 36, level shift 2.5 um), new decks, code 13 | | | 68.4 ns (80.8 ns at ss_hot) | 68.5 mV |
| level shift 3.5 um, code 11 (a502fe8) | 50.9 dB, 90 MHz, code 11 | 21.1 ns | 66.9 ns (59.3 ns at ss_hot) | 48.9 mV |
| the same with 5.5 um sense capacitors | 50.9 dB, 88 MHz, code 11 | 19.7 ns | 68.3 ns (63.0 ns at ss_hot) | |

From e76e5ad on, the decks give phase 2 the short clock half and take a 5 ns step cap, so the last rows are not comparable with the ones above them in settle and CM.

Three findings shaped the sizes:
- With m4 at 64 um2 and 8 um sense capacitors the level shifter's share of the gate swing fell so far that the falling output was sunk only by the standing current, and the step slewed for 60 ns.
- The 163 mV CM error of the same variant was the replica, not injection: vbnr was still the old output stage's gate voltage.
- At ss_hot the 2.5 um level shifter left the falling output with about 15 uA of pull-down, and the step slewed to 80.8 ns. At 3.5 um the NMOS gate follows the diode node by about a tenth of its swing and the step settles in 59.3 ns, but the larger diode-node load moves the trim from code 13 to 11 and costs 1 dB of gain at ss_hot.

We keep the 5 um sense capacitors. The 5.5 um ones bring the CM time constant under 20 ns at ff_cold, but take 1.4 ns of the 3 ns that the settling row has left at ss_cold, and that row is the specification's.

## What is left

At ff_hot the CM error is set in phase 2. The output CM is thrown up by 70 mV at the start of every phase 2, even for small steps, because the PMOS output of the rising side can source far more than the other side's PMOS can give up while the NMOS gates follow the diode nodes only weakly. The throw then decays with about 30 ns in the integrator, whose CM load (Ci in series with the floating sum node) is about twice the bench's 1 pF. PH1 falling adds 14 mV even with the dummies. The runs above show the trade: more m5 current speeds the CM loop and lowers the gain at ss_hot.

The full run at 10a2ba1 (`signoff run signoff/dsm.toml`, schematic, code 11) adds a second miss. At ss_cold both OTAs' output CM sits 22 to 30 mV low at the end of phase 1 and 40 mV low at the end of phase 2 (cm_pos 45.4 mV). At the end of phase 1 the SC CMFB holds the output CM at VCMO plus the difference between the NMOS output gate and vbnr, so this is the replica: at ss_cold the output stage needs a gate voltage 30 mV below vbnr. With the 2.5 um level shifter at code 13 the same corner read 26.9 mV, so the larger level shifter or the lower code moved it. Its cause is not found yet.
