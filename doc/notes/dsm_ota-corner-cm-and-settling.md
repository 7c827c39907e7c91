# dsm_ota: CM error at ff_hot and settling at ss_cold

## What failed

The full run at af04a9e (`signoff run signoff/dsm.toml`) met every built row at tt, but missed three rows at one corner each.

| Row | Figure | Corner | Other corners |
|---|---|---|---|
| cm_pos | 49.7 mV | ff_hot | 14.2 to 29.2 mV |
| cm_neg | 49.6 mV | ff_hot | 13.6 to 29.0 mV |
| settling | 75.6 ns | ss_cold | 31.4 to 50.4 ns |

## Cause

At ff_hot OTA 1's output CM sits about 40 mV high at the end of every phase 2, even in cycles with no differential step, and within 10 mV at the end of phase 1. When PH1 falls, the two NMOS switches that connect the refresh capacitors to each NMOS gate inject their channel charge into the gate, which then sits lower for the whole phase, and the gate only follows the output CM through the sense capacitors. Large steps add a CM kick of up to 157 mV that decays with about 65 ns. The input CM follows the output CM through Ci, and the tail, at 0.19 V, is close enough to triode that it feeds the error back.

At ss_cold the first integrator settles to 0.3 % in 55 ns, but a slow tail of about 1e-3 of the step keeps it outside 0.1 % until 75.6 ns. The tail comes from VBSH and VBN, which the step kicks through the shunt and tail gates: without their 2 pF decoupling the same step settles in 117 ns.

## Attempts

Each attempt ran 80 cycles of the +0.5 deck at ff_hot or the settle deck at ss_cold, with the cells of af04a9e edited in a copy. The CM figure is the worst end-of-phase error of either OTA from cycle 20 on.

| Attempt | CM error, ff_hot | Settling, ss_cold |
|---|---|---|
| none (af04a9e) | 49.3 mV | 75.6 ns |
| 1. CM sense capacitors from 3.6 um to 5 um squares | 31.7 mV | |
| 2. one NMOS dummy on each NMOS gate, clocked by PH1B, to take back the injected charge | 28.2 mV | 73.8 ns |
| 2 with attempt 1 | 23.3 mV | 67.6 ns |
| 2 with 4 pF on VBSH and VBN | 33.4 mV | 70.3 ns |
| 2 with 4 pF and attempt 1 | 26.9 mV | 65.5 ns |
| 3. PMOS in parallel with the four gate switches, so their charges cancel | 53.0 mV | |
| 3 with attempt 1 | 42.2 mV | 67.7 ns |

The dummy with the larger sense capacitors meets both rows in these short runs, but it was not taken. With the dummy in place, the trim bench's AC response peaks by 46 dB near 30 kHz at code 15, where the NMOS gates are held only through the bench's 1 Gohm resistors, and the trim then reads nonsense. The same peak appears with a regular-threshold dummy and not with the PMOS of attempt 3, and its cause is not found. Until it is, the design stays as at af04a9e and the three rows stand in `signoff/pending` with their figures.
