# dsm_comparator: decisions that followed the previous bit

## What failed

`benches/comparator.sp` steps the input to +1 mV and then -1 mV behind `dsm_clkgen`. At tt and ss_hot the decision stayed at v = -1 for both, so the resolve-time measures found no edge. The same sequence at other amplitudes (tt, mismatch off) gave the following.

| Input sequence | Decision at the positive step | Decision at the negative step |
|---|---|---|
| -3 mV, +3 mV, -3 mV | -1 | -1 |
| the same with the inputs swapped | -1 | -1 |
| -6 mV, +6 mV, -6 mV | +1 | +1 |
| -10 mV, +10 mV, -10 mV | +1 (0.39 ns) | -1 (0.44 ns) |

At 6 mV the comparator repeats the bit before, so it behaves as a hysteresis of about 5 mV rather than a fixed offset, against the plan's 1 mV resolution.

## Cause

A probe at +3 mV showed the whole decision taken within 0.5 ns of the delayed phase 1 edge, with both regeneration nodes fully reset beforehand. Each regeneration node drove the SR latch directly, one PMOS gate and one NMOS gate in a series stack. That NMOS's gate capacitance depends on whether the other NMOS of the stack is on, that is on the bit the latch holds, so the two regeneration nodes carried unequal loads that followed the previous decision.

## Fix

Each regeneration node now drives two minimum inverters in series, and the second one drives the latch. The first inverter's input load is the same on both sides whatever the latch holds. `benches/comparator.sp` at tt then resolves steps of +-1 mV in 0.52 ns at most, and decides +-0.2 mV correctly.
