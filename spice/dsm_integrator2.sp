.subckt dsm_integrator2 VDD VSS INP INN OUTP OUTN VREFP VREFN VCMO VCMI VBN VBSH
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DACP DACPB DACN DACNB

xota VDD VSS sum_n sum_p OUTP OUTN VCMO VCMI VBN VBSH PH1 PH1B PH2 PH2B dsm_ota

* P SIDE
* Cs2p and Cd2p share one top plate. The DAC charge comes from the reference pins, not from integrator 1.
xsample_p_in sample_p INP PH1D PH1DB VDD VSS dsm_tgate $ x1 sampled on the delayed phase
xsample_p_cm sample_p VCMO PH2D PH2DB VDD VSS dsm_tgate $ returns Cs2p to VCMO to transfer 0.5 x1
xdac_p_cm dac_p VCMO PH1D PH1DB VDD VSS dsm_tgate $ Cd2p reset to VCMO
xdac_p_refp dac_p VREFP DACP DACPB VDD VSS dsm_tgate $ VREFP when v = +1
xdac_p_refn dac_p VREFN DACN DACNB VDD VSS dsm_tgate $ VREFN when v = -1
xtop_p_cm top_p VCMI PH1 PH1B VDD VSS dsm_tgate $ top plate opens first to fix the sampled charge
xtop_p_sum top_p sum_p PH2 PH2B VDD VSS dsm_tgate $ charge transfer into Ci2p
xcs_p_1 top_p sample_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cs2p, 2 units: gain of 0.5 on x1
xcs_p_2 top_p sample_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcd_p_1 top_p dac_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cd2p, 1 unit: gain of 0.25 on v
xci_p_1 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Ci2p, 4 units: the fewest that give both gains in whole units
xci_p_2 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_3 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_4 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

* N SIDE
xsample_n_in sample_n INN PH1D PH1DB VDD VSS dsm_tgate $ mirror of the p side
xsample_n_cm sample_n VCMO PH2D PH2DB VDD VSS dsm_tgate $ mirror of the p side
xdac_n_cm dac_n VCMO PH1D PH1DB VDD VSS dsm_tgate $ mirror of the p side
xdac_n_refn dac_n VREFN DACP DACPB VDD VSS dsm_tgate $ VREFN on the n side when v = +1
xdac_n_refp dac_n VREFP DACN DACNB VDD VSS dsm_tgate $ VREFP on the n side when v = -1
xtop_n_cm top_n VCMI PH1 PH1B VDD VSS dsm_tgate $ mirror of the p side
xtop_n_sum top_n sum_n PH2 PH2B VDD VSS dsm_tgate $ mirror of the p side
xcs_n_1 top_n sample_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cs2n, as Cs2p
xcs_n_2 top_n sample_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcd_n_1 top_n dac_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cd2n, as Cd2p
xci_n_1 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Ci2n, as Ci2p
xci_n_2 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_3 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_4 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

* LOADS
xload_p_1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ 1 pF on each output, as in the trim bench, to hold its phase margin
xload_p_2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xload_p_3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xload_p_4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xload_n_1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ as on OUTP
xload_n_2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xload_n_3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xload_n_4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xwire_sum_p sum_p VSS sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 $ estimated wire load, 28 fF on the OTA input
xwire_sum_n sum_n VSS sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 $ estimated wire load, 28 fF on the OTA input
.ends
