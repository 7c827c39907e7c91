# SNDR on the model at ss_cold

Cause: the in-band noise of OTA 1's CMFB refresh. Fix: refresh capacitors of four times the area (attempt 1 below).

The model bench at ss_cold gave `sndr_db` = 78.96 dB against the 80 dB of the specification (`signoff sim signoff/dsm.toml model --corner ss_cold`). Its noise estimate was 1.05e-9 V^2 in band:

| Term | V^2 |
|---|---|
| Sampled noise of Cs1, phase 1 | 3.6e-11 |
| Sampled noise of Cs1, phase 2 | 1.03e-10 |
| OTA 1 in band, of which the refresh holds of the NMOS output gates 6.05e-10 and the OTA's devices 3.0e-10 | 9.07e-10 |
| Cs2 through integrator 1 | 7e-13 |

The plan budgets 1.0e-10 each for the OTA and for the refresh, so the in-band term alone is 4.5 times its budget. With the same parameters and the noise set to zero the model reads 85.0 dB, and with the plan's total of 3.2e-10 it reads 82.1 dB, so the settling, the finite gain and the comparator offset cost under 0.2 dB and the miss is the noise.

The refresh term is the noise of the holds that stand for the gate refresh of the CMFB (1/(fclk Cr)). Both it and the OTA's devices belong to `dsm_ota`.

## Attempt 1: refresh capacitors from 2.5 um to 5 um squares

The refresh term is 4kT/(fclk Cr) on each NMOS output gate below the gate's pole, so it falls as Cr rises. The device breakdown of the in-band run at tt (`python3 -m dsm.noise` on the schematic netlists, before the change) read the refresh at 5.83e-10 V^2, and the OTA's 2.74e-10 V^2 came almost all (2.2e-10) from the flicker noise of the six units of m4p and m4n, the NMOS output sources (nfet_01v8, 6 um x 1 um each side), whose gates carry that noise straight to the outputs.

The four refresh capacitors (crpp, crnp, crpn, crnn) are now 5 um squares, the size of the sense capacitors, so 1/(fclk Cr) falls from 6.25 Mohm to 1.56 Mohm with both capacitors of a gate. They connect to the outputs only in phase 1, so the integration phase sees no more load. In the layout the CMFB column starts 10 um lower, where the rows leave room, and the cell keeps its 80.4 um x 130.1 um; DRC and LVS pass (`signoff run signoff/dsm_ota.toml --only drc,lvs`).

Each `signoff sim signoff/dsm.toml BENCH --corner ss_cold` on the extracted OTA, before (CI run at 82d5578 and `signoff sim` at ba9a30d) and after:

| Figure | Before | After |
|---|---|---|
| noise_v2, estimate | 1.05e-9 V^2 | 6.06e-10 V^2 |
| of which refresh in band | 6.05e-10 V^2 | 1.57e-10 V^2 |
| `model` sndr_db | 79.36 dB | 80.89 dB |
| `model` density_diff_pp | 0.39 pp | 0 pp |
| `settle` settle_ns (70 max) | 68.0 ns | 69.24 ns |
| `mod_neg` cm_error_mv (30 max) | 33.1 mV | 30.18 mV |
| `cmloop` pm_deg (45 min) | 84.8 deg | 82.5 deg |

The row is met at ss_cold with 0.9 dB to spare. The settling margin shrank to 0.76 ns, so the next step, m4p and m4n at four times the area (12 um x 2 um) for a quarter of their flicker, was not taken: at tt on the schematic it took the estimate from 6.3e-10 to 4.8e-10 V^2, but its gate capacitance would sit on the level-shift path that carries the settling.
