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

The tail is now read only where the decay taken out is a tenth of the residue or less, so the stretch starts later wherever the decay still counts at 50 ns. Both ss_hot records fit, and the two records of the tables above fit as below (settle records of `signoff sim signoff/dsm.toml settle` at 7c92c4d, extracted OTA, trim code 11; the ss_cold ring case is the unit case of 0487d5c). Both records at ff_cold, the falling ones at ss_cold and ff_hot and the rising one at tt fit as before, and tt falling moves its tail share from 0.0131 to 0.0110.

| Step | Before: tau, slew, tail, tail tau | After | Residue at 71.3 ns, record against model, after |
|---|---|---|---|
| ss_hot rising | fit failed | 3.41 ns, 19.2 V/us, 0.046, 12.6 ns | -0.0469 % against -0.0469 % |
| ss_hot falling | fit failed | 2.92 ns, 18.8 V/us, 0.083, 11.1 ns | -0.0345 % against -0.0345 % |
| ss_cold rising, 7c92c4d | 4.42 ns, 19.4 V/us, 0, - | 4.45 ns, 19.5 V/us, -0.026, 17.3 ns | 0.0243 % against 0.0243 % (before: -0.0662 %) |
| ss_cold rising, unit case | 5.09 ns, 29.3 V/us, 0, - | 4.72 ns, 28.9 V/us, -0.011, 21.0 ns | 0.0878 % against 0.0878 % (before: -0.0094 %) |
| ff_hot rising | 1.18 ns, 38.3 V/us, 0, - | 1.18 ns, 34.5 V/us, 0.097, 6.7 ns | -0.0001 % against -0.0006 % |

So the ring at ss_cold no longer leaves the model's residue at the window end with the wrong sign: the part of the ring that is left after the pole is read as a slow tail of the other sign, and the window-end match now finds its share. The model's arrival moves by 0.9 ns at ss_cold rising (50.0 against 49.1 ns) and by 0.4 ns or less elsewhere. At ff_hot rising the residue in the tail window is 1e-5 of the step and below, at the simulator's tolerance, and the fit takes a tail there that changes the slew rate by 10 %; the model still arrives with the record (23.15 ns). The unit cases hold the ss_cold ring and the ss_hot falling record, and both fail on the fit before.
