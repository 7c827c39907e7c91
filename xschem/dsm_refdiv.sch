v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -2200 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} 1000 -1100 0 0 {name=p3 lab=VCMO}
C {devices/opin.sym} 1000 -900 0 0 {name=p4 lab=VCMI}
C {devices/iopin.sym} -200 200 0 1 {name=p5 lab=VSS}
N -200 200 -140 200 {lab=VSS}
C {devices/lab_pin.sym} -140 200 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {STRING OF 20 SEGMENTS} -200 -2320 0 0 0.4 0.4 {}
T {DECOUPLING} 560 -1260 0 0 0.4 0.4 {}

N -200 -2200 0 -2200 {lab=VREFP}
N 0 -2200 0 -2130 {lab=VREFP}
N -200 80 0 80 {lab=VREFN}
N 0 80 0 30 {lab=VREFN}
N -60 -2100 -60 0 {lab=VSS}
N -20 0 -120 0 {lab=VSS}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment, 2.30 kohm at tt} 140 -10 0 0 0.2 0.2 {}
N 0 -30 0 -70 {lab=T1}
C {devices/lab_wire.sym} 0 -50 0 0 {name=l11 sig_type=std_logic lab=T1}

C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R2
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -110 0 0 0.2 0.2 {}
N -20 -100 -60 -100 {lab=VSS}
N 0 -130 0 -170 {lab=T2}
C {devices/lab_wire.sym} 0 -150 0 0 {name=l12 sig_type=std_logic lab=T2}

C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -210 0 0 0.2 0.2 {}
N -20 -200 -60 -200 {lab=VSS}
N 0 -230 0 -270 {lab=T3}
C {devices/lab_wire.sym} 0 -250 0 0 {name=l13 sig_type=std_logic lab=T3}

C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R4
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -310 0 0 0.2 0.2 {}
N -20 -300 -60 -300 {lab=VSS}
N 0 -330 0 -370 {lab=T4}
C {devices/lab_wire.sym} 0 -350 0 0 {name=l14 sig_type=std_logic lab=T4}

C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R5
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -410 0 0 0.2 0.2 {}
N -20 -400 -60 -400 {lab=VSS}
N 0 -430 0 -470 {lab=T5}
C {devices/lab_wire.sym} 0 -450 0 0 {name=l15 sig_type=std_logic lab=T5}

C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R6
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -510 0 0 0.2 0.2 {}
N -20 -500 -60 -500 {lab=VSS}
N 0 -530 0 -570 {lab=T6}
C {devices/lab_wire.sym} 0 -550 0 0 {name=l16 sig_type=std_logic lab=T6}

C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R7
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -610 0 0 0.2 0.2 {}
N -20 -600 -60 -600 {lab=VSS}
N 0 -630 0 -670 {lab=T7}
C {devices/lab_wire.sym} 0 -650 0 0 {name=l17 sig_type=std_logic lab=T7}

C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R8
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -710 0 0 0.2 0.2 {}
N -20 -700 -60 -700 {lab=VSS}
N 0 -730 0 -770 {lab=T8}
C {devices/lab_wire.sym} 0 -750 0 0 {name=l18 sig_type=std_logic lab=T8}

C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R9
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {VCMI tap at 0.85 V, 9 of 20 segments above VREFN,
for tail headroom at ss_cold} 140 -820 0 0 0.2 0.2 {}
N -20 -800 -60 -800 {lab=VSS}
N 0 -830 0 -970 {lab=VCMI}
N 0 -900 1000 -900 {lab=VCMI}

C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=R10
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1010 0 0 0.2 0.2 {}
N -20 -1000 -60 -1000 {lab=VSS}
N 0 -1030 0 -1170 {lab=VCMO}
N 0 -1100 1000 -1100 {lab=VCMO}

C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=R11
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1210 0 0 0.2 0.2 {}
N -20 -1200 -60 -1200 {lab=VSS}
N 0 -1230 0 -1270 {lab=T11}
C {devices/lab_wire.sym} 0 -1250 0 0 {name=l21 sig_type=std_logic lab=T11}

C {sky130_fd_pr/res_high_po.sym} 0 -1300 0 0 {name=R12
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1310 0 0 0.2 0.2 {}
N -20 -1300 -60 -1300 {lab=VSS}
N 0 -1330 0 -1370 {lab=T12}
C {devices/lab_wire.sym} 0 -1350 0 0 {name=l22 sig_type=std_logic lab=T12}

C {sky130_fd_pr/res_high_po.sym} 0 -1400 0 0 {name=R13
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1410 0 0 0.2 0.2 {}
N -20 -1400 -60 -1400 {lab=VSS}
N 0 -1430 0 -1470 {lab=T13}
C {devices/lab_wire.sym} 0 -1450 0 0 {name=l23 sig_type=std_logic lab=T13}

C {sky130_fd_pr/res_high_po.sym} 0 -1500 0 0 {name=R14
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1510 0 0 0.2 0.2 {}
N -20 -1500 -60 -1500 {lab=VSS}
N 0 -1530 0 -1570 {lab=T14}
C {devices/lab_wire.sym} 0 -1550 0 0 {name=l24 sig_type=std_logic lab=T14}

C {sky130_fd_pr/res_high_po.sym} 0 -1600 0 0 {name=R15
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1610 0 0 0.2 0.2 {}
N -20 -1600 -60 -1600 {lab=VSS}
N 0 -1630 0 -1670 {lab=T15}
C {devices/lab_wire.sym} 0 -1650 0 0 {name=l25 sig_type=std_logic lab=T15}

C {sky130_fd_pr/res_high_po.sym} 0 -1700 0 0 {name=R16
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1710 0 0 0.2 0.2 {}
N -20 -1700 -60 -1700 {lab=VSS}
N 0 -1730 0 -1770 {lab=T16}
C {devices/lab_wire.sym} 0 -1750 0 0 {name=l26 sig_type=std_logic lab=T16}

C {sky130_fd_pr/res_high_po.sym} 0 -1800 0 0 {name=R17
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1810 0 0 0.2 0.2 {}
N -20 -1800 -60 -1800 {lab=VSS}
N 0 -1830 0 -1870 {lab=T17}
C {devices/lab_wire.sym} 0 -1850 0 0 {name=l27 sig_type=std_logic lab=T17}

C {sky130_fd_pr/res_high_po.sym} 0 -1900 0 0 {name=R18
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -1910 0 0 0.2 0.2 {}
N -20 -1900 -60 -1900 {lab=VSS}
N 0 -1930 0 -1970 {lab=T18}
C {devices/lab_wire.sym} 0 -1950 0 0 {name=l28 sig_type=std_logic lab=T18}

C {sky130_fd_pr/res_high_po.sym} 0 -2000 0 0 {name=R19
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -2010 0 0 0.2 0.2 {}
N -20 -2000 -60 -2000 {lab=VSS}
N 0 -2030 0 -2070 {lab=T19}
C {devices/lab_wire.sym} 0 -2050 0 0 {name=l29 sig_type=std_logic lab=T19}

C {sky130_fd_pr/res_high_po.sym} 0 -2100 0 0 {name=R20
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
T {unit segment} 140 -2110 0 0 0.2 0.2 {}
N -20 -2100 -60 -2100 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1040 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF, CMFB charge each phase} 920 -1050 0 0 0.2 0.2 {}
N 800 -1100 800 -1070 {lab=VCMO}
N 800 -1010 800 -980 {lab=VSS}
C {devices/lab_pin.sym} 800 -980 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -840 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF, sampling switch charge} 720 -850 0 0 0.2 0.2 {}
N 600 -900 600 -870 {lab=VCMI}
N 600 -810 600 -780 {lab=VSS}
C {devices/lab_pin.sym} 600 -780 0 1 {name=l4 sig_type=std_logic lab=VSS}
