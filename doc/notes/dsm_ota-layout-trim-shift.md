# dsm_ota layout: the trim code falls on the extracted layout

## What failed

On the extracted layout the trim procedure picks a much lower code than on the schematic, and the gain at that code misses 50 dB. With the netlist of 10c518b the schematic picks code 11 at all five corners (50.9 to 53.4 dB), and the extracted layout picks code 2 at tt and ff and code 1 at ss (46.6 to 49.7 dB). The phase margin row itself holds (57.4 deg worst). With the 2.5 um level-shift capacitors of 7260f39 the same comparison gave code 13 against codes 4 and 5.

The cause is the capacitance of the mirror nodes dp and dn. Their pole sets how far the shunt ratio can go before the phase margin falls under 58 deg, and the layout adds about 85 fF of wiring to each. It also nearly doubles their drain junction, because every finger is a unit with its own diffusion and guard ring. The wiring is spread evenly over the four buses of each node (the pair's drains, the shunt drains, the diode drains and the mirror gates, 15 to 21 fF each) and its vertical link.

## Attempts

The first three were made on the earlier netlist (m4 at L = 4 um, 8 um sense capacitors), where the schematic picked code 14 at tt.

| Layout | dp, dn wiring (fF) | dp to dn (fF) | Code |
|---|---|---|---|
| Pair row at the bottom, mirror rows above the switches | 101, 104 | not taken | 6 at tt |
| Pair, shunt and mirror rows next to each other | 81, 87 | 22.7 | 6 at tt |
| Quiet tracks and links between dp and dn | 74, 86 | 6.2 | 8 at all five corners |
| dp and dn on the far track in alternate rows | 78, 85 | 7.2 | 7 at all five corners |
| An empty track on each side of dp and dn | 76, 84 | | not run, dropped |

Moving the rows and separating dp from dn were kept. Spacing the buses wider did not pay for its height, because the coupling between neighbouring buses is a small part of the wiring capacitance.

### Dense arrays on dp and dn

These were made on the netlist of 10c518b, with the layout of 10c518b as the starting point (81 and 88 fF of wiring, 19.8 um^2 and 152 um of drain junction on each node). Wiring and junction come from `signoff extract signoff/dsm_ota.toml dsm_ota`, and the codes from `signoff sim signoff/dsm_ota.toml trim --corner CORNER` on the extracted layout.

| Layout | dp, dn wiring (fF) | dp to dn (fF) | Drain junction on each node | Code and gain after trim |
|---|---|---|---|---|
| 10c518b, single-finger units | 81, 88 | 7.6 | 19.8 um^2, 152 um | 1 at ss_hot, 46.6 dB |
| Three-finger units in ABBAAB order in the pair, shunt and mirror rows, left-aligned, links unchanged | 59, 60 | 5.4 | 13.2 um^2, 102 um | not run |
| The same with the dp and dn links moved into the arrays (not kept, the arrays shared only 2.5 um, so the two links stood side by side) | 57, 57 | 8.4 | 13.2 um^2, 102 um | not run |
| Shunt and mirror arrays centred over the pair, links inside the common span (d457c18) | 58, 56 | 5.1 | 13.2 um^2, 102 um | 7 at ss_hot, 49.05 dB |
| One riser per multi-finger unit, msp and msn in one diffusion with alternating drains, each mirror side in shared-diffusion units, pair in ABBA units of 4 and 5 fingers, level-shift capacitors at the bottom of the column (308d2d6) | 48, 41 | 3.3 | 11.0 um^2, 85 um | 9 at ss_hot (50.03 dB) and tt (51.6 dB) |
| Mirror units with the dn side outside (e5244a0) | 44, 46 | 3.3 | 11.0 um^2, 85 um | 9 at all five corners, 50.03 dB worst (ss_hot) |
| m1 only over the lowest contact of the pair and shunt strips (d882998) | 40, 42 | 3.2 | 11.0 um^2, 85 um | 9 at all five corners, 50.03 dB worst (ss_hot) |
| One guard ring around each of the pair, shunt and mirror arrays, their units drawn without rings and abutted, sharing an end strip where both neighbours put one net on it (bcb2f50) | 39.0, 41.0 | 3.4 | 11.0 um^2, 85 um | 9 at ss_hot, 50.03 dB |
| Buses of dp and dn 0.3 um wide (4bd618b), dn-side mirror drains in pairs (f3ed6c8) | 38.2, 39.9 | 3.2 | 11.0 um^2, 85 um | 9 at ss_hot, 50.03 dB |
| Every bus 0.3 um wide (not kept) | 38.1, 39.8 | 3.2 | 11.0 um^2, 85 um | not run |
| Shunt-row buses in the order dp, rt, dn, VDD, or VDD, dp, rt, dn (not kept) | 37.2, 40.2 or 38.7, 39.3 | 4.1 | 11.0 um^2, 85 um | not run |
| Level-shift capacitors moved from the capacitor column to beside the dn link (351e75d) | 35.6, 36.7 | 3.0 | 11.0 um^2, 85 um | 9 at ss_hot, 50.03 dB |
| The same with the two links at the ends of their common span (not kept) | 35.7, 36.5 | 2.3 | 11.0 um^2, 85 um | not run |
| Gate risers at the finger nearest the array middle, each link inside the span of its own buses (6bb1dc7) | 35.0, 36.1 | 2.6 | 11.0 um^2, 85 um | 9 at ss_hot, 50.03 dB |
| dp on the nearest strip bus of the mirror row (f81ba73) | 33.7, 36.8 | 2.4 | 11.0 um^2, 85 um | 10 at all five corners, 50.54 dB worst (ss_hot) |

The drain junction is now the schematic's. Up to d882998, other orders of the strip buses in N1, P2 and P1 and other link positions moved the wiring of either node by 1 to 2 fF, and none was kept. Moving the mirror's dn side outside did not change the trim, because it shifts about 4 fF from dp to dn. At ss_hot the phase margin at code 10 (production condition of the trim bench) was 56.58 deg at 308d2d6, 56.57 deg at e5244a0, which suggests that the two nodes count through their sum, and 57.11 deg at d882998. The mirror row keeps full strips. Its first try with short strip metal failed the m1 area rule and was not repeated, because its 0.6 um strips carry little metal anyway.

An extraction of e5244a0 with the four parts of dn labelled apart put its wiring on the pair row with the link and the capacitor wire (19 fF, of which 5 fF couple to the tail node inside the pair), the shunt drains (11 fF), the mirror drains (8 fF) and the mirror gates (9 fF), with about half of each of the last three coupled to VDD. This made one guard ring around each array the next step, which the rows after d882998 record.

The rings took only about 1 fF off each node. An extraction of 4bd618b with the parts of dp and dn labelled apart (links and their vias cut) shows why. Its per-layer areas and the kit's capacitance rules suggest that the coupling to VDD comes mostly from the n-well under the poly and pads of the mirror gates, from the risers beside the VDD risers, and from the buses next to the well edge and the VDD bus, not from the rings.

The same extraction put about 4 fF of each node on the 35 um m4 wire from the capacitor column, which moving clsp and clsn beside the links took off. Reordering or narrowing the neighbouring buses only moved capacitance between VDD, VSS and the other node. For the differential loop the capacitance between dp and dn counts twice, and the last two rows cut it. The gate buses of dp and dn went back to 0.4 um in 6bb1dc7, because a via2 pad on a 0.3 um bus left m2 notches next to the via1 pads. At ss_hot the phase margin at code 10 (production condition of the trim bench) was 57.27 deg at bcb2f50, 57.44 deg at f3ed6c8, 57.82 deg at 351e75d, 57.98 deg at 6bb1dc7 and 58.18 deg at f81ba73.

## Cascoded output stage

The output stage of 0f2337c (m4 at L = 1 under lvt cascodes at VCMO, the replica in the output stage's units) was drawn in 8b9e631. The pair, shunt and mirror arrays and the dp and dn wiring were left as they were. The NMOS output arrays moved to the right end of N2 next to the links, the links of ngp and ngn got a free track on either side, and the CMFB capacitor column moved down beside the switch rows. The wiring comes from `signoff extract signoff/dsm_ota.toml dsm_ota`, the layout of f81ba73 extracted against the schematic that it was drawn for.

| Net | f81ba73 (fF) | 8b9e631 (fF) |
|---|---|---|
| dp | 33.7 | 33.5 |
| dn | 36.8 | 36.6 |
| dp to dn | 2.4 | 2.4 |
| ngp | 63.3 | 44.0 |
| ngn | 61.8 | 41.8 |
| cp, cn | | 11.0, 11.8 |

On the extracted layout the trim picks code 7 at tt and ss and code 8 at ff, against code 9 at every corner on the schematic. The gain after trim is 52.51 dB at ss_hot (53.66 dB on the schematic) and 54.79 dB at tt (56.12 dB), the unity-gain frequency 80.8 MHz and 94.9 MHz, and the phase margin 60.5 deg and 59.1 deg. At the trim condition of the ss process the phase margin at code 8 is 57.64 deg, 0.36 deg short of what the trim requires.

To find what costs the phase margin, the wiring capacitors of one pair of nets were deleted from the extracted netlist, and the trim bench's deck was run at code 9 under the trim condition of the ss process.

| Wiring deleted | PM at code 9 (deg) | UGBW (MHz) |
|---|---|---|
| none | 56.32 | 83.7 |
| dp and dn | 63.22 | 88.4 |
| ngp and ngn | 55.80 | 86.6 |
| cp and cn | 56.40 | 83.9 |
| OUTP and OUTN | 54.25 | 91.7 |
| schematic | 58.55 | 105.7 |

The mirror nodes still set the code. The cascode nodes cost 0.1 deg. Less wiring on ngp and ngn raises the unity-gain frequency and so lowers the phase margin, by 0.5 deg for all of it. In proportion, the 19 fF taken off ngp and ngn in this step cost about 0.2 deg.

## Open

The extracted layout of 8b9e631 picks code 7 at tt and ss and code 8 at ff, against 9 on the schematic. The gain after trim at ss_hot is 52.51 dB. The whole-modulator decks hold code 9 and have not been rerun on this layout, so the settling at ss_cold is not known at code 7. Code 8 would need another 0.36 deg of phase margin at the trim condition. Of the layout's nets, only dp and dn can give that without slowing the OTA.
