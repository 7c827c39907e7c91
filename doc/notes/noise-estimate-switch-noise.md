# Noise estimate: switch noise below kT/C

The first run of `dsm.noise` at tt (on a layout built before the cascoded output stage) read the sampling phase of integrator 1 at 3.08e-9 V^2 across Cs1, differential, where 2kT/Cs1 is 5.5e-9 V^2. Every device term was a channel of the input and top-plate transmission gates, so the network itself was right.

The cause is the kit's MOSFET noise model (`tnoimod = 1`), which gives a channel in triode at zero drain voltage about 0.56 of the 4kT gds that a resistor of the same conductance has. A switched capacitor samples at least kT/C whatever the switch, so the estimate now takes the larger of the `.noise` reading and 2kT/Cs1 for both sampled terms, and prints both. The integration phase reads well above the floor (1.3e-8 V^2 at tt) because the OTA's own noise dominates it.

Two ngspice traps met on the way are worked round in the bench: an `ac` sweep run before `noise` cuts the noise sweep to the ac's points, and the integrated plot is not always named `noise2` after earlier analyses, so the bench prints the current plot right after the noise run.
