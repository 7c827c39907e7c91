# dsm_comparator: decisions that follow the previous bit

## What failed

`benches/comparator.sp` steps the input to +1 mV and then -1 mV behind `dsm_clkgen`. At tt and ss_hot the decision stayed at v = -1 for both, so the resolve-time measures found no edge. The same sequence at other amplitudes (tt, mismatch off) gave the following.

| Input sequence | Decision at the positive step | Decision at the negative step |
|---|---|---|
| -3 mV, +3 mV, -3 mV | -1 | -1 |
| the same with the inputs swapped | -1 | -1 |
| -6 mV, +6 mV, -6 mV | +1 | +1 |
| -10 mV, +10 mV, -10 mV | +1 (0.39 ns) | -1 (0.44 ns) |

At 6 mV the comparator repeats the bit before, so it behaves as a hysteresis of about 5 mV rather than a fixed offset, against the plan's 1 mV resolution.

## Cause and fix

The cause is not found yet. A probe at +3 mV showed both regeneration nodes fully reset to VDD before the edge and the side of the previous decision falling again, so the memory sits ahead of the regeneration nodes, in the pair drains, the tail or the input kick-back. A second-order loop divides a comparator error by the gains of both integrators before it reaches the input, and the whole-modulator densities at +-0.5 read 75.0 % and 25.0 % at tt, so no row sees it. The item stands open in `signoff/pending` as comparator_hysteresis, and the bench is run by hand until the cell is fixed.
