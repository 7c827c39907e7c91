# dsm: audio delta-sigma modulator on SKY130

The macro is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator for the audio front end of a wearable auscultation chip. It samples at an external 6.4 MHz clock with an oversampling ratio of 128, so the signal band is 25 kHz, and it gives one bit per clock on DOUT. Full scale is the differential reference, VREFP minus VREFN. Both integrators use a current-mirror OTA whose gain is raised by shunt current sources, which a 4-bit code on TRIM[3:0] sets once per part. A sinc^3 decimator by 32 (`rtl/dsm_decimator.sv`) is delivered beside the macro as synthesisable logic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| CLK | in | 6.4 MHz clock, 48 % low duty; CLK high samples (phase 1), CLK low integrates (phase 2) |
| INP, INN | in | differential input, common mode 0.9 V, driven from outside |
| VREFP, VREFN | in | reference, 1.40 V and 0.40 V; full scale is 1.0 V differential peak |
| TRIM0 to TRIM3 | in | shunt-current trim code, held at the code that production trim picks |
| DOUT | out | bit stream, 1 for v = +1; changes just after CLK falls and is captured on CLK rising |

## Operating conditions

| Item | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 6.4 MHz, 75.0 ns low half |
| Reference | VREFP 1.40 V, VREFN 0.40 V, through 20 ohm or less |
| Input | through 200 ohm per side or less |
| DOUT load | 50 fF |

Production trim runs short AC measurements of the first OTA at 1.8 V and 27 C for the part's process, from code 15 down, and picks the largest code whose phase margin is 55 deg plus 3 deg of guard band (`python3 -m dsm.trim`). Each code is measured with the CMFB switches held in phase 1 and again in phase 2, and gain, unity-gain bandwidth and phase margin are each the worse of the two CMFB switch states. The part then holds that code over supply and temperature. Phase 2, when the refresh capacitors are off the NMOS output gates, is the worse state at every corner. At the trim condition it gives 58.90 deg (tt), 58.65 deg (ss) and 59.17 deg (ff) at code 11 and 57.3, 56.9 and 57.6 deg at code 12, so tt, ss and ff all pick code 11; with PH1 high code 11 has 62.5 to 64.7 deg.

## Results

The rows table below is written by `tools/datasheet.py` from a whole `signoff run` of both configurations, with each figure at each corner, its source (model, extracted OTA, schematic, RTL or routed logic) and its status. The table names the run that made it.

<!-- rows: begin -->
The table is written by `tools/datasheet.py` from the clean-clone CI run at 758c8ae. Each figure is the worst of its corner; a blank corner is one that the row does not name.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| First OTA DC gain after trim; the worse of the two CMFB switch states | 50 dB min | 56.66 | 55.86 | 53.81 | 58.03 | 55.43 | extracted OTA | met |
| First OTA unity-gain bandwidth after trim, 1 pF each output; the worse of the two CMFB switch states | 40 MHz min | 93.94 | 85.46 | 82.73 | 112.8 | 112.1 | extracted OTA | met |
| First OTA phase margin after trim, 1 pF each output; the worse of the two CMFB switch states | 55 deg min | 58.9 | 60.04 | 60.06 | 58.35 | 59.43 | extracted OTA | met |
| Share of 20 mismatch samples that meet gain and phase margin after trim; the worse of the two CMFB switch states | 0.95 min | 1 |  |  |  |  | extracted OTA | met |
| First OTA unity-gain bandwidth after trim, stretch; the worse of the two CMFB switch states | 55 MHz min | 93.94 | 85.46 | 82.73 | 112.8 | 112.1 | extracted OTA | stretch, met |
| First OTA common-mode loop phase margin, worst over the 16 trim codes | 45 deg min | 80.04 | 81.68 | 80.58 | 80.97 | 81.31 | extracted OTA | met |
| Bias start-up, from the supply reaching 90% to the bias current last rising through 90% of its final value, worse of a 1 us and a 1 ms ramp | 10 us max | 0.01502 | 0.1749 | 0.09399 | 0 | 0 | schematic | met |
| First integrator worst step settles to 0.1%, from the start of the integration phase; worst step at DC inputs up to +-0.5 of full scale (u = +0.5 against v = -1) | 70 ns max | 48.34 | 61.5 | 66.07 | 39.31 | 28.82 | extracted OTA | met |
| Mean of 256 output bits at +0.5 of full scale | 73.5 to 76.5 % | 75 | 75 | 75 | 75 | 75 | extracted OTA | met |
| Mean of 256 output bits at -0.5 of full scale | 23.5 to 26.5 % | 25 | 25 | 25 | 25 | 25.39 | extracted OTA | met |
| Largest output common-mode error of either OTA from 0.9 V at the end of each phase, +0.5 of full scale | 30 mV max | 3.575 | 4.051 | 8.456 | 5.495 | 4.884 | extracted OTA | met |
| Largest output common-mode error of either OTA from 0.9 V at the end of each phase, -0.5 of full scale | 30 mV max | 4.543 | 8.757 | 5.48 | 4.838 | 4.964 | extracted OTA | met |
| Power from the supply and the reference, typical | 1.8 mW max | 0.9349 |  |  |  |  | extracted OTA | met |
| Largest error of the mean of 256 output bits from (1 + u)/2, DC inputs u of -0.75 to +0.75 of full scale, typical | 1.5 pp max | 0.3906 |  |  |  |  | extracted OTA | met |
| SNDR at -6 dBFS, model with the corner's block parameters | 80 dB min | 81.21 | 81.2 | 81.16 | 81.7 | 81.28 | model | met |
| SNDR at -6 dBFS on the model, stretch | 85 dB min | 81.21 | 81.2 | 81.16 | 81.7 | 81.28 | model | stretch, missed |
| Largest bit-density difference between model and transistors at +-0.5 of full scale | 2 pp max | 0 | 0.3906 | 0.3906 | 0 | 0.3906 | model and extracted OTA | met |
| Failed checks of the decimator bench around the model | 0 max | 0 |  |  |  |  | RTL, Icarus | met |
| Decimator outputs unknown after reset | 0 max | 0 |  |  |  |  | RTL, Icarus | met |
| Worst setup slack of the routed decimator, slow and fast corners | 0 ns min | 61.3 |  |  |  |  | routed, OpenROAD | met |
| Worst hold slack of the routed decimator, slow and fast corners | 0 ns min | 0.0954 |  |  |  |  | routed, OpenROAD | met |
| Violations left after detailed routing of the decimator | 0 max | 0 |  |  |  |  | routed, OpenROAD | met |
| First OTA phase margin after trim, 1 pF each output, on its extracted layout; the worse of the two CMFB switch states | 55 deg min | 58.9 | 60.04 | 60.06 | 58.35 | 59.43 | extracted OTA | met |
<!-- rows: end -->

The last row, the phase margin in `signoff/dsm_ota.toml`, is judged on the extracted layout of the drawn OTA, with the bias and reference divider included from their schematics. Every whole-modulator row and both model benches ran at trim code 11, the decks' code, which the trim picks at every locked corner. The run ended SIGNOFF PASS for both `signoff/dsm.toml` and `signoff/dsm_ota.toml`.

## Curves

The same script draws the curves into `doc/plots/` from the run's folders: the model's output spectrum at -6 dBFS at tt and at the worst corner, SNDR against input level from -80 to 0 dBFS on the model at tt, gain and phase margin against trim code at each corner from this run's phase-1 records (PH1 high), the first OTA's open-loop response at the trimmed code (11) with PH1 high from this run, the DC transfer of the transistor modulator at tt, and the drawn OTA (`doc/dsm_ota_layout.png`).

## Known limits

These come from the clean-clone CI run at 758c8ae unless another run is named.

- Settling at ss_hot is 66.07 ns against 70 ns, beyond the plan's 63 ns margin; ss_cold takes 61.50 ns. The step from u = +0.75 against v = -1 settles in 68.91 ns at ss_cold (`settle` with its u_step set to 0.75, extracted OTA, scratch copy at cefdbb0); it was not run at ss_hot.
- SNDR at -6 dBFS on the model, the mean over eight noise seeds, meets 80 dB at every corner with 1.16 dB to spare at ss_hot, below the plan's 2 dB margin, and the seeds spread over 0.74 to 1.42 dB. The in-band noise estimate, 4.9e-10 to 5.7e-10 V^2, is above the plan's total. The 85 dB stretch row is missed.
- At ss with low resistors and capacitors, 1.62 V and 85 C (`make crossings` at cefdbb0, outside CI) the gain after trim is 49.41 dB and 7 of 20 mismatch samples meet; see `doc/crossings.md`.
- The whole CI takes 227 to 248 CPU-minutes of user time (clean-clone runs at c9535fd and 758c8ae) against the budget of 220 (`loop_deck_time` in `signoff/pending`).
