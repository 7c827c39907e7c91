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

## Open

The layout cannot reach the schematic's code with one guard ring per finger. The pair, shunt and mirror arrays would need denser units, or the mirror and the trim point must be sized with the extracted capacitance of dp and dn.
