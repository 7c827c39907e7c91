# Transistor tone

We run the whole modulator on transistors at tt with a -6 dBFS sine and count 4096 output bits from cycle 96 on, as the loop decks do (`benches/tone.sp`, first OTA from its extracted layout). The tone sits on bin 7 (10.94 kHz). A fifth of the band is bin 3.2 at this record length, and bin 7 is the nearest bin whose window bins stay clear of those of DC. The spectrum takes a 4-term Blackman-Harris window.

| Run | SNDR |
|---|---|
| Transistors, tt | 84.4 dB |
| Model with the tt parameters of the model bench | 78.6 dB |
| The same model without its sampled noise | 84.0 dB |
| Ideal loop (model with infinite gain, no settling error, offset or noise) | 83.4 dB |

The transistor simulation has no device noise, because ngspice devices are silent in transient, so its figure holds quantization, settling and distortion only and compares with the model without its noise. The model with its noise estimate (1.04e-09 V^2 in band) is what the `sndr` row judges, with 2^17 bits. With 4096 bits a single record scatters by a few dB, so neither figure here holds a row.

The transistor run took 131 minutes of wall time on one core at low priority, on a machine shared with other simulations. The model runs take seconds. The transistor run was made at a2828f9 with the tone deck before its commit, and leaf netlists built before the hand-wired leaf schematics were merged, and the model bench and this document at ff29870.
