* Nominal trim code of the whole-modulator decks, a design constant.
* 11 is the code that the trim procedure (production trim at 1.8 V and 27 C, 3 deg guard on
* the phase margin) picks for the tt, ss and ff processes alike on the extracted layout of the
* drawn OTA. The trim stops with an error where its unsampled run at a locked corner picks
* another. The code is held at every corner, as a produced part holds its one code over
* temperature and supply.
.param trim_code = 11
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
