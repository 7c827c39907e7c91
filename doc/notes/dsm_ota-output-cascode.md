# dsm_ota: replica units and the cascoded NMOS output

## What failed

On the extracted OTA at code 9 (77545fc) the CM rows missed at two corners, for two causes, and the first integrator settled in 80.1 ns at ss_cold.

- At ss_cold both OTAs' output CM sat 20 to 30 mV low at the end of phase 1. The SC CMFB puts the output CM at VCMO plus the gap between the gate voltage that m4 needs and vbnr. That gap, read from the trim bench's CM search against vbnr with the OTA alone, was -21.2 mV at ss_cold, -20.5 mV at ss_hot and +13.4 mV at ff_hot on the extracted OTA, and -16.6, -15.3 and +9.6 mV on the schematic.
- At ff_hot the class-AB stage threw the output CM up by 70 mV at the start of every phase 2, up to 157 mV after the largest steps, and the CM loop took it back with about 40 ns in the integrator.

## Causes

- The replica was drawn in other units than the devices that it copies. m4r was one finger 0.67 um wide against 3 um fingers in m4p and m4n, and m5r one finger 4 um wide against 2 um fingers in m5p and m5n. The kit's models are binned by width, so a replica that scales the total width but not the finger is a corner-dependent offset. With either device alone put right the gap got worse (m5r alone gave -30.0 mV at ss_cold), because the two errors partly cancelled.
- The gate of m4 was 18 um^2, about 150 fF, against 100 fF of CM sense capacitance and 25 fF of level shifter on each gate. The CM loop saw a third of the output CM at the gate, and the level shifter moved the gate by less than a tenth of the diode node's swing, so the NMOS side sank too little against the PMOS side's push. The long m4 was there for gain, because m4 and m3 share the output conductance about equally (0.80 and 0.90 uS at ss_hot).

## Attempts

Every run is `signoff sim signoff/dsm.toml BENCH --corner C` on the schematic, in a scratch copy of the tree with the OTA netlist edited, decks at code 11 unless noted. The static gap is the trim bench's CM search against vbnr, all five corners, with the OTA alone.

| Variant | Static gap (mV) | Gain at ss_hot | cm_pos ff_hot | cm_neg ss_cold |
|---|---|---|---|---|
| 10a2ba1 as drawn | -16.6 to +9.6 | 50.85 dB, code 11 | 48.9 mV | 45.5 mV |
| m4 in 9 fingers of 0.67 um, m5r in 2 um fingers | -0.6 to +2.6 | 49.85 dB, code 11 | 40.1 mV | 30.5 mV |
| replica at a third in the output stage's units (m4 3 x 3 um, W = 9) | -1.0 to -0.6 | 50.17 dB, code 10 | 34.7 mV | 14.6 mV |
| replica at a third, m4 3 x 2 um (W = 6) | -0.5 to +0.2 | 50.81 dB, code 11 | 37.5 mV | 20.0 mV |
| the same with m4 at L = 2 (0.67 um fingers) | | 48.59 dB, code 11 | 14.6 mV | |
| the same with m4 at L = 1.5 (0.67 um fingers) | | 47.39 dB, code 10 | 10.8 mV | |
| replica at a third, m4 at L = 1 under an lvt cascode at VCMO, decks at code 9 | -1.3 to +0.4 | 53.66 dB, code 9 | 8.0 mV | 20.5 mV |

The narrow 0.67 um fingers of m4 cost 1 dB of gain in their own bin, so the replica went to a third of the output branch instead, where every replica device is a whole number of the output stage's fingers. A shorter m4 then fixed the CM at ff_hot, at 1.3 to 2.5 dB of gain. The cascode gives that gain back and more.

## What was changed

- m4p and m4n are 3 fingers of 2 um at L = 1 (6 um^2, about 50 fF of gate), under lvt cascodes mcp and mcn (9 fingers of 2 um at L = 0.5) with their gates on VCMO. Their sources (cp, cn) stand at 0.25 V at ss_cold and 0.32 V at ff_hot, so m4 stays saturated. VCMO carries 4 pF in the reference divider, so the cascode gates' kick on it is a few mV.
- The replica's output branch is a third of one output: m3r 3 fingers, m5r 6 fingers of 2 um, m4r one finger of m4 under mcr, 3 fingers of mcp. The replica's input branch stays at a ninth.
- On the schematic with VCMI at 0.80 V, at code 9, which tt, ss and ff all pick, the gain after trim is 53.66 to 57.39 dB (ss_hot to ff_cold), the unity-gain frequency 100 to 141 MHz, the phase margin at least 58.3 deg, the CM time constant 12.3 ns at ff_cold and 14.2 ns at ss_hot, and the first integrator settles in 55.9 ns at ss_cold.

## Open

The NMOS output devices were the largest flicker term of the first cut (design review, F15), and they now have a third of the gate area of 77545fc. Their noise current reaches the output unchanged by the cascode. No noise run has been made, because the noise bench belongs to the real-number model.

## On the extracted layout

The drawn output stage (layout at 16b8b5d, see the layout note) moves the trim two codes down, as on the schematic before the cascode. Every run is `signoff sim signoff/dsm.toml BENCH --corner C` in a scratch copy of the tree.

| Variant | Codes picked (tt, ss, ff) | Gain at ss_hot | settle ss_cold | cm_pos ff_hot | cm_neg ss_cold |
|---|---|---|---|---|---|
| VCMI 0.80 V, decks at code 7 | 7, 7, 8 | 52.51 dB | 68.4 ns | 12.2 mV | 34.6 mV |
| VCMI 0.85 V, decks at code 7 | 8, 8, 8 | 52.96 dB | 67.8 ns | 12.2 mV | 32.9 mV |

The static gap of the replica stays within -0.7 to -0.5 mV on the extracted OTA. At ss_cold the CM error is now set in phase 2 and has the opposite sign to the one at ff_hot before the change: OTA 1's output CM dips by 55 mV on average 20 ns into phase 2, by up to 80 mV after the largest steps, and is back to -19 mV on average and -35 mV at worst at the phase end. The error at the phase end follows the size of the step (correlation -0.99). With the light NMOS gate the falling side now sinks more than the rising side's PMOS adds at the slow corner and 1.62 V. The dip recovers with about 35 ns in the integrator, much slower than the `cmloop` bench's time constant, because the output CM drags the floating input CM with it through Ci. VCMI went up to 0.85 V (tap 9 of 20) to give the tail more headroom while the input CM dips. That was worth 1.7 mV and made the three processes pick the same code, so it was kept.
