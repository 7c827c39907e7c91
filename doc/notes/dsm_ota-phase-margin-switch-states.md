# dsm_ota: phase margin in both CMFB switch states

The first OTA works in both clock phases, and it transfers the charge of Cs1 with PH2 high. The trim deck used to hold the CMFB switches in phase 1 only, so the trim's code, `ota_pm`, `trim_yield` and the datasheet's margins all came from one of the two states of the SC CMFB. The trim now reads both states and takes the worse for every figure. The OTA is not mended yet, and the rows of the trim stand in `signoff/pending`.

## What fails

`python3 -m dsm.trim --code 11` on the extracted OTA, in a scratch copy of `signoff/dsm_ota.toml` run by `signoff sim` at the five corners:

| Corner | Gain (dB) | UGBW (MHz) | PM, PH1 high (deg) | PM, PH2 high (deg) |
|---|---|---|---|---|
| tt | 57.42 | 86.94 | 58.60 | 50.14 |
| ss_cold | 56.47 | 84.74 | 56.34 | 50.99 |
| ss_hot | 55.08 | 79.29 | 58.31 | 50.57 |
| ff_cold | 58.45 | 104.1 | 56.92 | 50.31 |
| ff_hot | 56.74 | 101.9 | 57.88 | 51.29 |

The unity-gain frequency is the lower state's. With PH2 high it is 101.60 MHz at tt. A `signoff sim signoff/dsm.toml trim` with both states read (b857747) picks code 5 at tt, 4 at ss_cold and ss_hot, and 6 at ff_cold and ff_hot. The deck-code check stops every locked corner there, because the decks hold 11. The 20 mismatch samples at tt trim to codes 4 to 6, with 52.6 to 53.9 dB of gain and 58.1 to 58.9 deg of margin. The lower codes give away gain at the corners, so trimming on the worse state alone is no repair.

## Cause

In phase 1 each NMOS output gate (ngp, ngn) carries its two sense capacitors and its two refresh capacitors against the outputs. In phase 2 the refresh capacitors sit between VCMO and vbnr, so the gate carries only the sense capacitors and m4's gate. The level shifter (clsp, clsn) then couples a larger share of the mirror diode's swing onto the gate, the NMOS half of the class-AB output adds transconductance, and the crossover moves toward the mirror pole.

We checked this on the schematic netlist at tt and code 11 with the trim deck:

| Case | UGBW (MHz) | PM (deg) |
|---|---|---|
| PH1 high | 107.28 | 62.06 |
| PH2 high | 125.46 | 53.55 |
| PH2 high, 50 fF from each gate to each output | 106.42 | 58.32 |
| PH2 high, the same 50 fF through 6 kohm each | 106.85 | 59.96 |
| PH2 high, 100 fF from each gate to ground | 114.26 | 56.26 |

Most of the gap closes when the gate keeps its capacitance against the outputs in phase 2.

## Attempts

The same lighter gate that costs margin in phase 2 is what lets the class-AB stage slew the worst step at ss_cold, where the settling row had 0.44 ns to spare. Every attempt that held the margin slowed that step. All settling figures are `settle` at ss_cold, the step u = +0.5 against v = -1, timed to 0.1 % from delayed phase 2 rising. The schematic figures come from the positive step of that deck run by ngspice on the schematic netlist with the circuit edits below. The unchanged schematic settles in 55.36 ns there, and the extracted OTA in 69.56 ns.

1. A second refresh set, the first with its phases swapped (crpp2 to crnn2, 24 switches and two PH2B dummies), so that each gate carries two refresh capacitors against the outputs in both phases. It was drawn as the mirror image of the first set (80.4 um x 148.9 um) and was DRC and LVS clean. On the extraction the trim picked code 11 at every corner, with 57.21 deg (ss_cold) to 59.28 deg (tt) and the two states within 0.01 deg. The CM error at -0.5 of full scale at ss_cold fell from 31.32 mV to 7.73 mV, and at +0.5 to 8.44 mV. The worst step at ss_cold took 104.29 ns on the extraction (90.55 ns on the schematic).
2. The same, with the gate-side switches of both sets and the dummies three fingers wide: 65.63 ns on the schematic, 61.42 deg at tt on the schematic against 62.09 deg with single fingers.
3. The same, with every switch of the second set ten times wider: 61.60 ns on the schematic.

For comparison, the first cut with 50 fF added from each gate to each output, without switches, settles in 61.44 ns on the schematic. A second set with its switches at minimum size also took 90.74 ns when it was left connected in both phases, so the slow tail comes from the switch resistance between the gate and the refresh capacitors in phase 2, and the rest from the heavier gate itself. A gate that keeps its capacitance in phase 2 costs at least 6 ns at ss_cold. The OTA needs more slewing or a higher mirror pole before its margin can hold in phase 2 and its settling at ss_cold together. The unused power (0.72 mW against 1.8 mW) is the first place to look, but more bias current alone does not reach far enough. With the bias reference resistor shortened from 61 um to 54.6 um (about 25 % more current in every branch), the first cut settles in 49.18 ns on the schematic and keeps 62.34 deg at tt with PH1 high, while the second set with minimum switches takes 96.32 ns and with three-finger gate switches 66.46 ns. The faster edges make the switch lag worse. The circuit and the layout are back at the first cut, and the second set is withdrawn.

While the second set was drawn, two layout slips were met and mended. Its capacitor column crossed the mirror line and shorted rnp to rnp2 (LVS), and a sense capacitor's OUTN wire came 0.17 um from clsp's ngp wire (met4.2).
