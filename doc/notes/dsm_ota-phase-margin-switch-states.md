# dsm_ota: phase margin in both CMFB switch states

The first OTA works in both clock phases, and it transfers the charge of Cs1 with PH2 high. The trim deck used to hold the CMFB switches in phase 1 only, so the trim's code, `ota_pm`, `trim_yield` and the datasheet's margins all came from one of the two states of the SC CMFB. The trim now reads both states and takes the worse for every figure.

## What failed

`python3 -m dsm.trim --code 11` on the extracted OTA of 93979d5 (level shifter 3.5 um, sense and refresh capacitors 5 um squares, bias reference 61 um), in a scratch copy of `signoff/dsm_ota.toml` run by `signoff sim` at the five corners:

| Corner | Gain (dB) | UGBW (MHz) | PM, PH1 high (deg) | PM, PH2 high (deg) |
|---|---|---|---|---|
| tt | 57.42 | 86.94 | 58.60 | 50.14 |
| ss_cold | 56.47 | 84.74 | 56.34 | 50.99 |
| ss_hot | 55.08 | 79.29 | 58.31 | 50.57 |
| ff_cold | 58.45 | 104.1 | 56.92 | 50.31 |
| ff_hot | 56.74 | 101.9 | 57.88 | 51.29 |

With both states read, the trim picked code 5 at tt, 4 at ss and 6 at ff, and the deck-code check stopped every locked corner, because the decks hold 11.

## Cause

In phase 1 each NMOS output gate (ngp, ngn) carries its two sense capacitors and its two refresh capacitors against the outputs. In phase 2 the refresh capacitors sit between VCMO and vbnr, so the gate carries only the sense capacitors, m4's gate and its wiring. The level shifter (clsp, clsn) then puts a larger share k of the mirror diode's swing on the gate, k = Cls / (Cls + 2 Cs + Cg + Cwire), the NMOS half of the class-AB output adds transconductance, and the crossover moves toward the mirror pole.

On the schematic netlist at tt and code 11, with the trim deck:

| Case | UGBW (MHz) | PM (deg) |
|---|---|---|
| PH1 high | 107.28 | 62.06 |
| PH2 high | 125.46 | 53.55 |
| PH2 high, 50 fF from each gate to each output | 106.42 | 58.32 |
| PH2 high, 100 fF from each gate to ground | 114.26 | 56.26 |

## Withdrawn attempts

The same light gate that costs margin in phase 2 let the class-AB stage slew the worst step at ss_cold, where the settling row had 0.44 ns to spare. Settling figures are `settle` at ss_cold (u = +0.5 against v = -1, 0.1 % from delayed phase 2 rising). The first cut settles in 55.36 ns on the schematic and 69.56 ns on the extraction.

1. A second refresh set, the first with its phases swapped, so that each gate carries two refresh capacitors against the outputs in both phases (drawn, DRC and LVS clean, 80.4 um x 148.9 um). The extraction picked code 11 at every corner with 57.21 to 59.28 deg, and cm_neg at ss_cold fell from 31.32 to 7.73 mV, but the worst step took 104.29 ns on the extraction (90.55 ns on the schematic).
2. The same with three-finger gate switches: 65.63 ns on the schematic.
3. The same with ten-times-wider switches: 61.60 ns on the schematic.

The switch resistance between the gate and the refresh capacitors in phase 2 made the slow tail. With the bias reference shortened to 54.6 um the first cut settled in 49.18 ns on the schematic, but the second set did not (96.32 ns, 66.46 ns with three-finger switches).

## The mend

The margin is set by k in phase 2, not by the difference between the phases. So the gate keeps its light phase-2 network and k is made small in both phases: the level shifter is the kit's smallest MIM capacitor (2 um square, about 9.5 fF, from 3.5 um), and the sense capacitors grow from 5 um to 6.4 um squares. k falls from about 12 % to about 4 % in phase 2, and from about 8 % to about 2 % in phase 1 (estimates from the drawn capacitors, m4's gate and the extracted wiring). The slewing that the NMOS half gave is bought back with bias current: the three `res_high_po` segments of `dsm_bias` (R1 of the core, and R2 and R3 that track it) go from 61 um to 49.8 um, and the tail unit from 5.1 to 6.7 uA at tt. The refresh capacitors stay at 5 um squares: the in-band refresh noise scales as 1/Cr (design review, refresh noise row), and a 2 um refresh set, which closes most of the gap between the phases, would raise it about six times.

## Runs of the mend

All on the extraction (`make layout` with the sizes below) and the schematic netlists of the other cells, `signoff sim signoff/dsm_ota.toml trim` at tt, ss_cold and ff_hot (the trim runs at 1.8 V and 27 C, so ss_cold stands for ss and ff_hot for ff), and `settle` at ss_cold at the decks' code. "R1 only" runs shortened R1 alone; the last two shortened R1, R2 and R3 together.

| Level shifter (um) | Sense (um) | Refresh (um) | Bias reference (um) | Codes tt, ss, ff | Settle ss_cold (ns) |
|---|---|---|---|---|---|
| 2.7 | 5 | 2 | 61 | 11 decks' code: PH2 margin 54.18 deg at tt | 71.78 (code 11) |
| 2.7 | 5 | 2 | 54.6, R1 only | 8, 7, 8 | 64.04 (code 11) |
| 2.4 | 5 | 2 | 49.8, R1 only | 9, 8, 9 | not run |
| 2 | 5 | 2 | 61 | 10, 10, 10 | 79.79 (code 12) |
| 2 | 5 | 2 | 54.6, R1 only | 10, 10, 10 | 70.34 (code 12) |
| 2 | 5 | 2 | 49.8, R1 only | 10, 10, 11 | 62.14 (code 12) |
| 2 | 5 | 2 | 46.1, R1 only | 10, 10, 11 | 53.25 (code 12) |
| 2 | 6 | 2 | 49.8, R1 only | 11, 11, 11 | 57.32 (code 11) |
| 2 | 7 | 2 | 46.1, R1 only | 12, 12, 12 | 64.04 (code 11) |
| 2 | 6 | 2 | 49.8 | 11, 11, 11; ss at 58.03 deg, 0.03 above the bar | not run |
| 2 | 6.4 | 2 | 49.8 | 11, 11, 11; ss at 58.63 deg | not run |
| 2 | 6.4 | 5 | 49.8 | 11, 11, 11; ss at 58.65 deg | 61.50 (code 11) |

The last row is the built circuit. Its phase-2 column is the row above it, as expected, since the refresh capacitors are off the gate in phase 2. At the trim condition the worse state gives 58.9 deg (tt), 58.65 (ss) and 59.17 (ff) at code 11, and 57.3, 56.9 and 57.6 deg at code 12, so tt, ss and ff all pick 11, with 0.65 deg above the bar at ss and 0.4 deg below it at code 12 for ff. The phase-1 state has 62.5 to 64.7 deg.

The built circuit, in a scratch copy of the tree with the extraction, before CI: `settle` at the five corners gave 28.82 ns (ff_hot) to 66.07 ns (ss_hot), with 61.50 ns at ss_cold; with u_step at 0.75 the ss_cold step took 68.91 ns (74.02 ns before). `cmloop` gave 80.04 to 81.68 deg, and `startup` 0.17 us at most, with a final tail current of 9.82 uA at ff_hot. The 20 mismatch samples at tt trimmed to codes 10 to 13, and all met gain and margin in both states (58.01 to 59.48 deg in phase 2). The `modulator` bench at ss_cold read cm_neg 8.76 mV (31.32 mV before) and cm_pos 4.05 mV (26.08 mV before), and at tt a power of 0.935 mW (0.724 mW before).

The settling at ss_hot, 66.07 ns, holds the row but not the plan's 63 ns margin; at 4fe0e23 the worst corner was ss_cold at 69.56 ns.

## After the clean-clone CI

The CI at cefdbb0 met every row that it measured, but at ss_hot the modulator and model benches printed no figure: the model's step fit (`dsm.stepfit`) stopped on the settle record of integrator 1 there with "the residue changes sign from 50 ns on". The step comes within 10 % of its size only at 45.9 ns (44.1 ns falling), and its decay is still under way at 50 ns, where the fit's tail window starts. Where the decay taken out leaves a residue that changes sign in the tail window, the fit now reads the tail only where the decay is a tenth of the residue or less (doc/notes/model-step-fit-ringing.md), and on the tree of e80a0bb, whose fit at ss_hot is the same, `signoff sim signoff/dsm.toml modulator --corner ss_hot` read densities of 75 and 25 %, cm_pos 8.46 mV, cm_neg 5.48 mV and a model agreement of 0.39 pp. The clean-clone CI at 758c8ae gave the same figures at ss_hot and a model SNDR of 81.16 dB there, met every row at every corner, caught every planted fault, Cs1 included (74.78 to 75.36 dB), and ended SIGNOFF PASS for both configurations. The modulator bench, which at ff_cold had once run past its 60-minute limit under the load of a whole run, now has 90 minutes; it took 23 minutes there in that run.

`make crossings` at cefdbb0: the trim keeps code 11 at tt, ss and ff over both supply and both temperature limits, with 58.29 to 61.68 deg and 52.38 to 58.31 dB. At ss with low resistors and capacitors, 1.62 V and 85 C, the gain after trim is 49.41 dB (49.66 dB at 84ff2ec), 7 of the 20 mismatch samples meet (5 before), and the start-up bench read a started bias (10.25 uA) as not started, because its window of 2.5 to 10 uA was set for the 5 uA tail unit. The window now reaches 15 uA (doc/notes/dsm_bias-startup-window.md), and the start-up bench at that crossing reads 0.0357 us at e80a0bb.
