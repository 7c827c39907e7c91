v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=VCMO}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=VCMI}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
T {STRING OF 20 SEGMENTS} 0 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {unit segment, 2.35 kohm at tt} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R2
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l10 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {unit segment} 50 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l12 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l13 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {unit segment} 50 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R4
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l15 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l16 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit segment} 50 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R5
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l18 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l19 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit segment} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R6
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l21 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l22 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit segment} 50 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R7
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l24 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l25 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {unit segment} 50 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R8
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l27 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l28 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {unit segment} 50 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R9
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l30 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l31 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VCMI tap at 0.85 V, 9 of 20 segments above VREFN, for tail headroom at ss_cold} 50 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=R10
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l33 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l34 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {unit segment} 50 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=R11
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1030 0 1 {name=l36 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 0 -970 0 1 {name=l37 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=R12
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1130 0 1 {name=l39 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 0 -1070 0 1 {name=l40 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=R13
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1230 0 1 {name=l42 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 0 -1170 0 1 {name=l43 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1300 0 0 {name=R14
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1330 0 1 {name=l45 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 0 -1270 0 1 {name=l46 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1400 0 0 {name=R15
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1430 0 1 {name=l48 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 0 -1370 0 1 {name=l49 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1500 0 0 {name=R16
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1530 0 1 {name=l51 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 0 -1470 0 1 {name=l52 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} -20 -1500 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1600 0 0 {name=R17
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1630 0 1 {name=l54 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} 0 -1570 0 1 {name=l55 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1700 0 0 {name=R18
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1730 0 1 {name=l57 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} 0 -1670 0 1 {name=l58 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} -20 -1700 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1800 0 0 {name=R19
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1830 0 1 {name=l60 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} 0 -1770 0 1 {name=l61 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} -20 -1800 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1900 0 0 {name=R20
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1930 0 1 {name=l63 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 0 -1870 0 1 {name=l64 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} -20 -1900 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {unit segment} 50 -1910 0 0 0.2 0.2 {}
T {DECOUPLING} 400 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -800 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -830 0 1 {name=l66 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 400 -770 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {4 pF, CMFB charge each phase} 450 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l68 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {4 pF, sampling switch charge} 450 -610 0 0 0.2 0.2 {}
