# Crossings: integrator 1 settling and the trim code

## What failed

`make crossings` at 35d8f73 ran each block's shortest bench on the schematic netlists at the five crossings of the specification's ranges. Start-up, switch resistance, clock timing, the comparator, the shunt ratio, the CM loop and the OTA rows after trim held at every crossing. Two things did not.

The first integrator misses the settling row (70 ns at most) at three crossings. The deck holds trim code 13 at every corner.

| Crossing | settle_ns, u = +0.5 with v = -1 | settle_ns, u = -0.5 with v = +1 | window_ns |
|---|---|---|---|
| ff, 1.62 V, 85 C, low R and C | 77.8 | 48.7 | 72.5 |
| ss, 1.62 V, 85 C, low R and C | 93.7 | 49.1 | 71.3 |
| ff, 1.98 V, -20 C, high R and C | 81.3 | 78.6 | 72.8 |
| ss, 1.62 V, -20 C, low R and C | 51.5 | 49.0 | 71.3 |
| ff, 1.98 V, 85 C, high R and C | 64.6 | 63.4 | 72.8 |

At the first three the step is still outside 0.1 % when phase 2 ends, since the integration window is only 71 to 73 ns. At the two with slow transistors or low supply and low passives, only the positive step is slow, and its mirror settles in 49 ns.

The trim picks code 12 for fast transistors with high resistors and capacitors, cold and hot, where the decks hold 13. At the trim's own 1.8 V and 27 C code 13 falls short of 55 deg plus the 3 deg guard band there, and code 12 gives 60.5 deg. A part at that crossing therefore runs an OTA that the loop decks do not simulate, and the settling figures above at ff with high R and C are for code 13.

## What was not done

The circuit is unchanged and the cause of the slow positive step is not investigated here. The note "dsm_ota: CM error at ff_hot and settling at ss_cold" describes a slow tail from VBSH and VBN at ss_cold, which may be the same mechanism. These crossings are not rows that CI runs, so they stand here and in the crossings document rather than in the pending list.
