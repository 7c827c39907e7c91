# dsm_bias: trim codes with no diode current

## What failed

The trim procedure skipped a code when a diode node sat near VDD, taking that as k at or above 1. Under mismatch a diode node can carry almost no current and still sit a few hundred mV below VDD, so such codes were measured and could be picked.

## Fix

The trim reads the mirror diode currents at the operating point (`@m.xota.xm2p` and `xm2n`) and skips a code when either is below 1 uA. The trim's tests hold a case of each.
