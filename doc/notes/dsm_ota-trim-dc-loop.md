# dsm_ota: trim bench operating point

## What failed

Two versions of the trim bench's DC operating point gave wrong results before the present one.

- With 1 GH inductors from each output to the opposite input, the inputs sat at the output CM of 0.9 V, not at VCMI (0.75 V). The tail then had about 0.15 V more than in the modulator, and the phase margin read high.
- Feeding the outputs back through sources referred to the output common mode gave the DC loop a second, dead solution with both outputs at ground and the pair off, which the operating point found at some codes.
- The CMFB node was first held through 1 Tohm. The off switches of the SC CMFB leak more than that resistor passes, so the node drifted away from the DC search's value.

## Fix

Each inductor is fed by a bench source at VCMI plus half the output difference, so the inputs sit at VCMI and the dead state has no solution. The trim fails a run whose input CM is more than 10 mV from VCMI, and prints in_cm_error_mv. The CMFB node is held through 1 Gohm. With about 100 fF on each NMOS gate this holds the gate below about 2 kHz, so the gain read at 1 mHz is the gain with the NMOS gates held, and the class-AB path acts from a few kHz up.
