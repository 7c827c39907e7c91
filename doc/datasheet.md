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
