.subckt dsm_integrator1 VDD VSS INP INN OUTP OUTN VREFP VREFN VCMO VCMI VBN VBSH
+ PH1 PH1B PH1D PH1DB PH2 PH2B DACP DACPB DACN DACNB

xota VDD VSS sum_n sum_p OUTP OUTN VCMO VCMI VBN VBSH PH1 PH1B PH2 PH2B dsm_ota

* P SIDE
* Note that the p path feeds the OTA's INN, so that OUTP rises with INP.
xbottom_p_in bottom_p INP PH1D PH1DB VDD VSS dsm_tgate $ input sampled on the delayed phase, bottom plate
xbottom_p_refp bottom_p VREFP DACP DACPB VDD VSS dsm_tgate $ VREFP subtracted when v = +1
xbottom_p_refn bottom_p VREFN DACN DACNB VDD VSS dsm_tgate $ VREFN subtracted when v = -1
xtop_p_cm top_p VCMI PH1 PH1B VDD VSS dsm_tgate $ top plate opens first to fix the sampled charge
xtop_p_sum top_p sum_p PH2 PH2B VDD VSS dsm_tgate $ charge transfer into Ci1p
xcs_p_1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cs1p, 6 units of 0.25 pF: 1.5 pF sets the kT/C noise
xcs_p_2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_p_3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_p_4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_p_5 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_p_6 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_1 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Ci1p, 24 units: 6 pF gives the x1 gain of 0.25 with Cs1p
xci_p_2 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_3 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_4 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_5 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_6 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_7 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_8 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_9 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_10 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_11 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_12 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_13 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_14 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_15 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_16 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_17 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_18 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_19 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_20 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_21 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_22 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_23 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_p_24 sum_p OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

* N SIDE
xbottom_n_in bottom_n INN PH1D PH1DB VDD VSS dsm_tgate $ mirror of the p side
xbottom_n_refn bottom_n VREFN DACP DACPB VDD VSS dsm_tgate $ VREFN on the n side when v = +1
xbottom_n_refp bottom_n VREFP DACN DACNB VDD VSS dsm_tgate $ VREFP on the n side when v = -1
xtop_n_cm top_n VCMI PH1 PH1B VDD VSS dsm_tgate $ mirror of the p side
xtop_n_sum top_n sum_n PH2 PH2B VDD VSS dsm_tgate $ mirror of the p side
xcs_n_1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Cs1n, as Cs1p
xcs_n_2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_n_3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_n_4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_n_5 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs_n_6 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_1 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ Ci1n, as Ci1p
xci_n_2 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_3 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_4 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_5 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_6 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_7 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_8 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_9 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_10 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_11 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_12 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_13 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_14 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_15 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_16 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_17 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_18 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_19 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_20 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_21 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_22 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_23 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xci_n_24 sum_n OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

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
xwire_bottom_p bottom_p VSS sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 $ estimated wire load, 28 fF on the bottom plate
xwire_bottom_n bottom_n VSS sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 $ estimated wire load, 28 fF on the bottom plate
.ends
