* Nominal trim code of the whole-modulator decks, a design constant.
* 8 is the code that the trim procedure (production trim at 1.8 V and 27 C, 3 deg guard on
* the phase margin) picked for the tt, ss and ff processes alike on the extracted layout of the
* drawn OTA with the 2.5 um refresh capacitors. With the 5 um ones it picks 11, and the decks
* have not been run whole at 11 yet (loop_deck_code in signoff/pending). The code is held at
* every corner, as a produced part holds its one code over temperature and supply.
.param trim_code = 8
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
