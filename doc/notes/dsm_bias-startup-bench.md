# dsm_bias: start-up bench printed extra figures

## What failed

The first version of `benches/startup.sp` found the supply and current crossings with `meas`. ngspice prints every `meas` result as `name = value`, so signoff read the raw crossing times (`supply_1us`, `current_1us` and the 1 ms pair) as figures of the bench. A failed `meas` also keeps its old value, which could carry a crossing from the first ramp into the second.

## Fix

The crossings are now found with `while` loops over the saved vectors in the control section, with linear interpolation between samples. Only the five figures of the row are printed. The search for the last rising crossing runs only when the final current is within the window of a running bias (2.5 to 15 uA now), so it always finds the crossing from zero at the start of the ramp.

We checked the arithmetic by delaying the supply of the bias by 5 us against the measured supply. The bench then reported 5.88 us for the 1 us ramp and 105.8 us for the 1 ms ramp, as expected from the delays.
