.subckt dsm_modulator VDD VSS CLK INP INN VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 DOUT

* BIAS, REFERENCE TAPS AND PHASES
xbias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 vbn vbsh dsm_bias
xrefdiv VREFP VREFN vcmo vcmi VSS dsm_refdiv
xclkgen VDD VSS CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dsm_clkgen

* LOOP
xint1 VDD VSS INP INN o1p o1n VREFP VREFN vcmo vcmi vbn vbsh
+ ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb dsm_integrator1
xint2 VDD VSS o1p o1n o2p o2n VREFP VREFN vcmo vcmi vbn vbsh
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb dsm_integrator2
xcomparator VDD VSS o2p o2n ph1d ph2d DOUT dacp dacpb dacn dacnb dsm_comparator

* ESTIMATED WIRE LOADS
* Each is a kit MIM cap of about 50 fF (W = L = 4.9 um) on a net that crosses the macro.
xwire_ph1 ph1 VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph1b ph1b VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph1d ph1d VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph1db ph1db VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph2 ph2 VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph2b ph2b VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph2d ph2d VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_ph2db ph2db VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_dacp dacp VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_dacpb dacpb VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_dacn dacn VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_dacnb dacnb VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_o1p o1p VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load, integrator 1 to integrator 2
xwire_o1n o1n VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load, integrator 1 to integrator 2
xwire_vcmo vcmo VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
xwire_vcmi vcmi VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 $ estimated wire load
.ends
