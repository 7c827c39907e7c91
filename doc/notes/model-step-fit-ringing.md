# Step fit on a ringing integrator

The first step fit timed the pole from the last swing of the residue before the tail window, down to 0.2 % of the step, and fitted the tail to every point from 50 to 100 ns. It worked on the clean integrator at tt, whose step overshoots once by about 5 % and then decays. With Cs1 drawn at 2 units (the planted fault) the feedback factor rises, the step overshoots by 25 % and rings, and the last swing before 50 ns never rose above 0.2 %. The model bench then stopped with "the decay after arrival is shorter than 2 ns", so the `sndr` row failed as not measured rather than on its figure. The falling step also left residues of 1e-6 of the step near 100 ns that grow again, which the tail fit read as a growing tail.

We fixed the fit so that a ringing residue is timed by the envelope through its peaks above 0.2 %, and so that the tail takes only the points above 1e-5 of the step (1.3 uV for the fault's step), with a tail below that set to zero. The fit is also started from the decay with no tail, because a tail fitted first takes up the pole's own residue at 50 ns. Both records of the fault and both of the clean tt run now fit, and the unit tests hold a ringing step and a step with no measurable tail.
