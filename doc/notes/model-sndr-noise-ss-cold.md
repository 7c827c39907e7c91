# SNDR on the model at ss_cold

The model bench at ss_cold gave `sndr_db` = 78.96 dB against the 80 dB of the specification (`signoff sim signoff/dsm.toml model --corner ss_cold`). Its noise estimate was 1.05e-9 V^2 in band:

| Term | V^2 |
|---|---|
| Sampled noise of Cs1, phase 1 | 3.6e-11 |
| Sampled noise of Cs1, phase 2 | 1.03e-10 |
| OTA 1 in band, of which the refresh holds of the NMOS output gates 6.05e-10 and the OTA's devices 3.0e-10 | 9.07e-10 |
| Cs2 through integrator 1 | 7e-13 |

The plan budgets 1.0e-10 each for the OTA and for the refresh, so the in-band term alone is 4.5 times its budget. With the same parameters and the noise set to zero the model reads 85.0 dB, and with the plan's total of 3.2e-10 it reads 82.1 dB, so the settling, the finite gain and the comparator offset cost under 0.2 dB and the miss is the noise.

No fix has been made here. The refresh term is the noise of the holds that stand for the gate refresh of the CMFB (1/(fclk Cr)), and the breakdown by block does not say which devices of the OTA give its 3.0e-10. Both belong to `dsm_ota`. The breakdown by device in the run folder's noise logs was not read.
