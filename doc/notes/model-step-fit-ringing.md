# Step fit on a ringing integrator

The first step fit timed the pole from the last swing of the residue before the tail window, down to 0.2 % of the step, and fitted the tail to every point from 50 to 100 ns. It worked on the clean integrator at tt, whose step overshoots once by about 5 % and then decays. With Cs1 drawn at 2 units (the planted fault) the feedback factor rises, the step overshoots by 25 % and rings, and the last swing before 50 ns never rose above 0.2 %. The model bench then stopped with "the decay after arrival is shorter than 2 ns", so the `sndr` row failed as not measured rather than on its figure. The falling step also left residues of 1e-6 of the step near 100 ns that grow again, which the tail fit read as a growing tail.

We fixed the fit so that a ringing residue is timed by the envelope through its peaks above 0.2 %, and so that the tail takes only the points above 1e-5 of the step (1.3 uV for the fault's step), with a tail below that set to zero. The fit is also started from the decay with no tail, because a tail fitted first takes up the pole's own residue at 50 ns. Both records of the fault and both of the clean tt run now fit, and the unit tests hold a ringing step and a step with no measurable tail.

## Ring in the tail window at ss_cold

With the decks at trim code 11 the rising step at ss_cold overshoots by 4.7 % at 45 ns and is still ringing down through the tail window (1.7 % of the step at 50 ns, 0.28 % at 60 ns). The fit then read that ring as a tail of 2.7 ns, shorter than the 5.1 ns pole, and the decay and tail fits ran away from each other (a tail share of 16 after three rounds). The slew fit stopped with "no slew rate within (1.0, 10000.0) V/us arrives at 35.4 ns", so the model bench could not run at ss_cold. This was seen on the records of `signoff sim signoff/dsm.toml settle --corner ss_cold` at 967e5e0.

The fit now leaves a tail that decays less than twice as slowly as the pole with the pole (tail zero), and sets the share of the tail at the window end by bisection, with the record's own decay over the last 10 ns as its time constant where no tail was fitted. On the same records (0487d5c):

| Step at ss_cold | Before | After |
|---|---|---|
| rising: tau, slew | fit failed | 5.09 ns, 29.3 V/us |
| falling: tau, slew | fit failed | 4.56 ns, 28.8 V/us |
| residue at the window end, transistors against model, rising | | 0.088 % against -0.009 % |
| residue at the window end, transistors against model, falling | | 0.029 % against -0.004 % |

No tail share within +-0.2 of the travel meets the record's residue at the window end, because the ring there decays from the far side of a single pole, so the model's settling error at ss_cold is smaller than the transistors'. At tt the fit is unchanged for the rising step, and the falling step, which had no tail, now meets the record's 0.0030 % at the window end with a share of -6e-5. The unit case holds the ss_cold rising record.

## A decay still under way at the window start, at ss_hot

With the level shifter at 2 um and the CM sense capacitors at 6.4 um (cefdbb0) the step at ss_hot comes within 10 % of its size only at 45.9 ns rising and 44.1 ns falling, and its decay slows from about 3 ns to about 10 ns after 55 ns. The decay was timed over the 4 to 6 ns before the tail window, and taken out at 50 ns it left more than was there, so the residue less the decay changed sign in the window and the fit stopped with "the residue changes sign from 50 ns on". The modulator and model benches then gave no figure at ss_hot.

Where the first decay, taken out over the tail window, leaves a residue that changes sign, the tail is now read, in every round, only where the decay is a tenth of the residue or less. Every other record fits as before, since the window moves only where the fit used to stop.

We first moved the window for every record, wherever the decay was more than a tenth of the residue. That also gave the rising ss_cold step, whose ring crosses zero at 58 ns, a slow tail of the other sign (-0.026 of the travel, 17.3 ns). It met the record at the window end, but it left the model a settling error of about -0.1 % on every small step, which the transistors were not shown to have, and the model's SNDR at ss_cold fell from 81.20 to 79.95 dB in the clean-clone CI at e09f1fb. Moving the window only in the first round fits the rising ss_hot step, but the falling one runs away from 50 ns in the later rounds (a tail of 0.31 of the travel).

On the settle records of the clean-clone CI at e09f1fb (extracted OTA, trim code 11), fitted by the fit of 758c8ae:

| Step at ss_hot | Before | After: tau, slew, tail, tail tau | Residue at 71.3 ns, record against model |
|---|---|---|---|
| rising | fit failed | 3.41 ns, 19.2 V/us, 0.046, 12.6 ns | -0.0469 % against -0.0469 % |
| falling | fit failed | 2.92 ns, 18.8 V/us, 0.083, 11.1 ns | -0.0345 % against -0.0345 % |

The model arrives with the record within 0.4 ns. The records of the other four corners, and those of the Cs1 fault at all five, give the same fit as before to the last digit printed. The unit case holds the falling ss_hot record and fails on the fit before. In the clean-clone CI at 758c8ae the model's SNDR reads 81.16 dB at ss_hot and 81.20 dB at ss_cold, and signoff ended SIGNOFF PASS.
