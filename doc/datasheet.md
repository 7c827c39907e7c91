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

Production trim runs short AC measurements of the first OTA at 1.8 V and 27 C for the part's process, from code 15 down, and picks the largest code whose phase margin is 55 deg plus 3 deg of guard band (`python3 -m dsm.trim`). The part then holds that code over supply and temperature.

## Results

The rows table below is written by `tools/datasheet.py` from a whole `signoff run` of both configurations, with each figure at each corner, its source (model, extracted OTA, schematic, RTL or routed logic) and its status. No whole run has been made since the model and the decimator were merged, so the table is empty and the figures stand in the README with the single-corner runs that made them.

<!-- rows: begin -->
<!-- rows: end -->

## Curves

The same script draws the curves into `doc/plots/` from the run's folders: the model's output spectrum at -6 dBFS at tt and at the worst corner, SNDR against input level from -80 to 0 dBFS on the model at tt, gain and phase margin against trim code at each corner, the first OTA's open-loop response at the held code, the DC transfer of the transistor modulator at tt, and the drawn OTA (`doc/dsm_ota_layout.png`). They will be generated with the rows table.

## Known limits

- SNDR at -6 dBFS on the model misses at ss_cold with 79.36 dB. The noise estimate is 1.05e-9 V^2 in band, and its in-band part from the refresh of the OTA's NMOS output gates and from the OTA's devices is 4.5 times the plan's budget. Without noise the model reads 85.0 dB.
- The output common mode at -0.5 of full scale misses at ss_cold with 33.1 mV against 30 mV (class-AB pull-down in phase 2 at the slow corner and 1.62 V).
