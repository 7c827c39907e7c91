# Step fit: the Cs1 fault's step at ff_cold never slews

## What failed

In the clean-clone CI run at 8301d97 the Cs1 fault (Cs1 drawn as two units) reran the model bench at every corner. At ff_cold the bench stopped with "no slew rate within (1.0, 10000.0) V/us arrives at 8.6 ns", so the `sndr` row gave no value there and signoff did not count the fault as caught, although the other four corners read 74.75 to 75.21 dB.

## Cause

With a third of the sampling capacitor the step of integrator 1 is a third as large, and at ff_cold it reaches 10 % of its final value after 8.6 ns. The fit times the pole from the residue after arrival, and that pole alone, with no slew limit at all, arrives later than the record did. The slew search asked for a rate in its range that arrives exactly then, and there was none above the top of the range either, so it gave up. Such a step is never slew-limited.

## Fix

Where even the top of the slew range arrives later than the record, the fit takes the top of the range (10,000 V/us), where the slew limit no longer acts. A record that arrives later than the bottom of the range still fails. A unit case in `tests/test_stepfit.py` builds a step with a fast first pole and a slower second one and checks that the fit takes the top of the range, and it fails on the old fit.

Every corner that passed before passes through the fit unchanged, since the new branch is taken only where the old one raised. `signoff sim signoff/dsm.toml model --corner ff_cold` on a copy of beb0d1a with the fault's patch applied read SLEW_POS and SLEW_NEG at 10,000 V/us, `integrator1_gain` = 0.083, `noise_v2` = 9.56e-10 V^2 and `sndr_db` = 75.09 dB, so the `sndr` row fails there as at the other corners.
