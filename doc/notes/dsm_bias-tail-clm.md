# dsm_bias: tail current error from channel-length modulation

## What failed

The first cut mirrored VBN from a plain diode (MN3, two tail units) whose drain sits at its own gate voltage, about 0.72 V. The OTA tail sits at 0.25 V (ss_cold) to 0.45 V (ff_hot). At L = 1 um the unit loses about 1 % of its current per 100 mV of drain voltage, so the tail carried about 5 % less than the diode. Because k is the shunt current over the pair current, the bench k at a tail drain of 0.25 V read 6.5 % high at every corner, and code 15 gave k = 1.00 instead of 0.94.

We also tried a low-threshold series device above MN3 to pull its drain down. It took too much gate voltage, left MN3 near triode (drain at 0.1 to 0.2 V) and moved the mirror by up to 30 %, so it was dropped.

## Fix

Two `res_high_po` segments (R2, R3), each equal to the core resistor R1, are placed between VBN and the MN3 drain. They carry the 10 uA branch current and drop about 0.3 V, so the MN3 drain sits at 0.36 to 0.50 V over the corners. The drop scales with the core's own IR drop, so it follows the constant-gm overdrive rather than the supply. R1 was trimmed from 60 to 61 um to bring the unit back to 5.0 uA at tt.

The DAC cells were lengthened from L = 4 to 8 um for the same reason. Their drains sit at VBSH, which falls to 0.24 V at ss_cold, while the reference diode MN4 sits at about 0.68 V.

## Result

Measured with `benches/bias_trim.sp` (tail drain at 0.35 V, shunt drain at VDD - 1.0 V):

| Corner | k_code0 | k_code9 | k_code15 |
|---|---|---|---|
| ideal | 0.5000 | 0.7647 | 0.9412 |
| tt | 0.5036 | 0.7677 | 0.9430 |
| ss_cold | 0.5077 | 0.7714 | 0.9447 |
| ss_hot | 0.5033 | 0.7651 | 0.9373 |
| ff_cold | 0.5029 | 0.7684 | 0.9456 |
| ff_hot | 0.4975 | 0.7595 | 0.9340 |

The largest error is +1.5 % (code 0, ss_cold). Note that a tail held at 0.25 V still carries about 2.5 % less than at 0.35 V, so the OTA sees k that much higher at ss_cold.
