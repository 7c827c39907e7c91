# dsm_ota: phase margin in both CMFB switch states

The first OTA works in both clock phases, and it transfers the charge of Cs1 with PH2 high. The trim deck held the CMFB switches in phase 1 only, so the trim's code, `ota_pm`, `trim_yield` and the datasheet's margins all came from one of the two states of the SC CMFB.

## What failed

With the same deck on the extracted OTA at tt and code 11, and only the four phase sources swapped, the margin fell from 58.60 deg at 86.94 MHz (PH1 high) to 50.14 deg at 101.60 MHz (PH2 high). The gain was 57.42 dB in both states. The other corners were not read in this way on the old OTA.

We first made the trim read both states and take the worse for every figure (b857747). A `signoff sim signoff/dsm.toml trim` of the unchanged OTA then picked code 5 at tt, 4 at ss_cold and ss_hot, and 6 at ff_cold and ff_hot. The deck-code check stopped every corner, because the decks hold 11. The 20 mismatch samples at tt trimmed to codes 4 to 6, with 52.6 to 53.9 dB of gain and 58.1 to 58.9 deg of margin. Trimming on the worse state alone is therefore no repair, because the lower codes give away gain at the corners.

## Cause

In phase 1 each NMOS output gate (ngp, ngn) carries its two sense capacitors and its two refresh capacitors against the outputs. In phase 2 the refresh capacitors sit between VCMO and vbnr, so the gate carries only the sense capacitors and m4's gate. The level shifter (clsp, clsn) then couples a larger share of the mirror diode's swing onto the gate. The NMOS half of the class-AB output adds more transconductance, and the crossover moves toward the mirror pole that the shunt trim lowers.

We checked this on the schematic netlist at tt, code 11, with the trim deck:

| Case | UGBW (MHz) | PM (deg) |
|---|---|---|
| PH1 high | 107.28 | 62.06 |
| PH2 high | 125.46 | 53.55 |
| PH2 high, 50 fF from each gate to each output | 106.42 | 58.32 |
| PH2 high, the same 50 fF through 6 kohm each | 106.85 | 59.96 |
| PH2 high, 100 fF from each gate to ground | 114.26 | 56.26 |
| Second refresh set, either state | 107.09 | 62.09 |

Most of the gap closes when the gate keeps its capacitance against the outputs. The rest comes from the outputs' own load and the switch resistance, which the ideal capacitors lack.

## Fix

A second refresh set (crpp2 to crnn2, s9 to s16, g9 to g16) is the first set with its phases swapped. It connects to the gates and outputs in phase 2 and is refreshed from VCMO and vbnr in phase 1. Each gate then carries two refresh capacitors against the outputs in both phases, through switches of the same size, and the outputs see the same load in both phases. Two more dummies (gd3, gd4, gated by PH2B) take back the channel charge of g9 to g12 as phase 2 ends. The refresh now moves charge through four capacitors of a gate in each clock period, so the trim's hold resistor went from 1.56 Mohm to 0.78 Mohm (1/(fclk x 200 fF)).

The layout draws the second set as the mirror image of the first (`doc/dsm_ota-layout.md`, `doc/notes/dsm_ota-layout-second-refresh-set.md`). The cell grew from 80.4 um x 130.1 um to 80.4 um x 148.9 um.

## Results

`signoff run signoff/dsm_ota.toml -j 1` at 78994a8 ends SIGNOFF PASS. The trim on the extracted OTA picks code 11 at all five corners, the decks' code, so the decks are unchanged. The two states differ by 0.01 deg at most:

| Corner | Gain (dB) | UGBW (MHz) | PM, PH1 high (deg) | PM, PH2 high (deg) |
|---|---|---|---|---|
| tt | 57.41 | 84.89 | 59.28 | 59.28 |
| ss_cold | 56.47 | 82.72 | 57.22 | 57.21 |
| ss_hot | 55.08 | 77.39 | 59.13 | 59.12 |
| ff_cold | 58.45 | 101.7 | 57.64 | 57.63 |
| ff_hot | 56.74 | 99.61 | 58.56 | 58.55 |

The whole-modulator benches, the CM loop and the model are rerun by the clean-clone CI, and the README names that run. The trim over supply and temperature at tt, ss and ff and under mismatch is in `doc/crossings.md`.
