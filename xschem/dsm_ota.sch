v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 100 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=VCMO}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=VCMI}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -400 180 0 0 {name=p9 lab=VBSH}
C {devices/ipin.sym} -400 200 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -400 220 0 0 {name=p11 lab=PH1B}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=PH2}
C {devices/ipin.sym} -400 260 0 0 {name=p13 lab=PH2B}
T {INPUT PAIR AND TAIL} -200 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m1p
W=45
L=0.9
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {40.5 um2 for flicker, L for gain} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=m1n
W=45
L=0.9
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l4 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {matches xm1p} 220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=mt
W=72
L=1
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {18 bias units, 90 uA} 480 45 0 0 0.2 0.2 {}
T {MIRROR DIODES AND SHUNT SOURCES} -200 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=m2p
W=5.4
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l12 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l13 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {short L keeps mirror pole high} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=m2n
W=5.4
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 290 0 1 {name=l16 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 240 260 0 0 {name=l17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 260 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {matches xm2p} 220 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=msp
W=18
L=2
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 1 {name=l20 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 500 260 0 0 {name=l21 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 540 230 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {9 shunt units, k x 45 uA} 480 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=msn
W=18
L=2
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 290 0 1 {name=l24 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 760 260 0 0 {name=l25 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 800 230 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 260 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {matches xmsp} 740 305 0 0 0.2 0.2 {}
T {CLASS-AB OUTPUT} -200 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=m3p
W=5.4
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 490 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {mirror ratio 1 to xm2p} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=m3n
W=5.4
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 550 0 1 {name=l32 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 240 520 0 0 {name=l33 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 490 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 520 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {mirror ratio 1 to xm2n} 220 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=m4p
W=4.05
L=1
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 490 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 520 0 0 {name=l37 sig_type=std_logic lab=ngp}
C {devices/lab_pin.sym} 540 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {small gate keeps shifter ratio up} 480 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=m4n
W=4.05
L=1
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 490 0 1 {name=l40 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 760 520 0 0 {name=l41 sig_type=std_logic lab=ngn}
C {devices/lab_pin.sym} 800 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {matches xm4p} 740 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=clsp model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l44 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l45 sig_type=std_logic lab=ngp}
T {level shift, small for mirror pole} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=clsn model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l46 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l47 sig_type=std_logic lab=ngn}
T {matches xclsp} 1260 565 0 0 0.2 0.2 {}
T {CMFB REFERENCE REPLICA} -200 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=mtr
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l48 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 810 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {one finger of the tail side, 1/9} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 780 0 0 {name=m1r
W=5
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 750 0 1 {name=l52 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 240 780 0 0 {name=l53 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 280 810 0 1 {name=l54 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 280 780 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {one pair finger, tail sees real Vds} 220 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=msr
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 810 0 1 {name=l56 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 500 780 0 0 {name=l57 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 540 750 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 780 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {one shunt finger} 480 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=m2r
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 810 0 1 {name=l60 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 760 780 0 0 {name=l61 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 800 750 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 780 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {one finger of xm2p} 740 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=m3r
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l64 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l65 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {one finger of xm3p} 1000 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=m4r
W=0.45
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l68 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l69 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {one finger of xm4p, ngp target} 1260 825 0 0 0.2 0.2 {}
T {CMFB SENSE CAPACITORS} -200 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=ccpp model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l73 sig_type=std_logic lab=ngp}
T {both outputs to each gate; 26 fF each, twice the level shifter, so that the gate follows the output CM within a phase} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1040 0 0 {name=ccnp model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1010 0 1 {name=l74 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l75 sig_type=std_logic lab=ngp}
T {cancels the difference} 220 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=ccpn model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l76 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l77 sig_type=std_logic lab=ngn}
T {both outputs to each gate} 480 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1040 0 0 {name=ccnn model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l78 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l79 sig_type=std_logic lab=ngn}
T {cancels the difference} 740 1085 0 0 0.2 0.2 {}
T {CMFB REFRESH CAPACITORS} -200 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=crpp model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l80 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l81 sig_type=std_logic lab=gpp}
T {equal to sense cap} -40 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=crnp model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l82 sig_type=std_logic lab=rnp}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l83 sig_type=std_logic lab=gnp}
T {equal to sense cap} 220 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1300 0 0 {name=crpn model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l84 sig_type=std_logic lab=rpn}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l85 sig_type=std_logic lab=gpn}
T {equal to sense cap} 480 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1300 0 0 {name=crnn model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l86 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l87 sig_type=std_logic lab=gnn}
T {equal to sense cap} 740 1345 0 0 0.2 0.2 {}
T {REFRESH SWITCHES, OUTPUT SIDE} -200 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=s1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l88 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l89 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l90 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} -40 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1560 0 0 {name=s1p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l92 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l93 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l94 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {minimum lvt length} 220 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1560 0 0 {name=s2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l96 sig_type=std_logic lab=rnp}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l97 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l98 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 480 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1560 0 0 {name=s2p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l100 sig_type=std_logic lab=rnp}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l101 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l102 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {minimum lvt length} 740 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1560 0 0 {name=s3n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l104 sig_type=std_logic lab=rpn}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l105 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l106 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 1000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1560 0 0 {name=s3p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l108 sig_type=std_logic lab=rpn}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l109 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l110 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {minimum lvt length} 1260 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1560 0 0 {name=s4n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l112 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l113 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l114 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 1520 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1560 0 0 {name=s4p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=l116 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l117 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1840 1530 0 1 {name=l118 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {minimum lvt length} 1780 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1560 0 0 {name=s5n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l120 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 2060 1560 0 0 {name=l121 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2100 1590 0 1 {name=l122 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 2100 1560 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 2040 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1560 0 0 {name=s5p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1590 0 1 {name=l124 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 2320 1560 0 0 {name=l125 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2360 1530 0 1 {name=l126 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 2360 1560 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {minimum lvt length} 2300 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1560 0 0 {name=s6n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1530 0 1 {name=l128 sig_type=std_logic lab=rnp}
C {devices/lab_pin.sym} 2580 1560 0 0 {name=l129 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2620 1590 0 1 {name=l130 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 2620 1560 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 2560 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 1560 0 0 {name=s6p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1590 0 1 {name=l132 sig_type=std_logic lab=rnp}
C {devices/lab_pin.sym} 2840 1560 0 0 {name=l133 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2880 1530 0 1 {name=l134 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 2880 1560 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {minimum lvt length} 2820 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 1560 0 0 {name=s7n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 1530 0 1 {name=l136 sig_type=std_logic lab=rpn}
C {devices/lab_pin.sym} 3100 1560 0 0 {name=l137 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 3140 1590 0 1 {name=l138 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 3140 1560 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 3080 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 1560 0 0 {name=s7p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3400 1590 0 1 {name=l140 sig_type=std_logic lab=rpn}
C {devices/lab_pin.sym} 3360 1560 0 0 {name=l141 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 3400 1530 0 1 {name=l142 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 3400 1560 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {minimum lvt length} 3340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 1560 0 0 {name=s8n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 1530 0 1 {name=l144 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 3620 1560 0 0 {name=l145 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 3660 1590 0 1 {name=l146 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 3660 1560 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {minimum, 14 fF load} 3600 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 1560 0 0 {name=s8p
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 1590 0 1 {name=l148 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 3880 1560 0 0 {name=l149 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 3920 1530 0 1 {name=l150 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 3920 1560 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {minimum lvt length} 3860 1605 0 0 0.2 0.2 {}
T {REFRESH SWITCHES, GATE SIDE} -200 1730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=g1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l152 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l153 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l154 sig_type=std_logic lab=ngp}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} -40 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1820 0 0 {name=g2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l156 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l157 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 280 1850 0 1 {name=l158 sig_type=std_logic lab=ngp}
C {devices/lab_pin.sym} 280 1820 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 220 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1820 0 0 {name=g3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l160 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l161 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l162 sig_type=std_logic lab=ngn}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 480 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1820 0 0 {name=g4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l164 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 760 1820 0 0 {name=l165 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 800 1850 0 1 {name=l166 sig_type=std_logic lab=ngn}
C {devices/lab_pin.sym} 800 1820 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 740 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1820 0 0 {name=g5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l168 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l169 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l170 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1060 1820 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 1000 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1820 0 0 {name=g6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l172 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l173 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l174 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1320 1820 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 1260 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1820 0 0 {name=g7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l176 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l177 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l178 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 1520 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1820 0 0 {name=g8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l180 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 1800 1820 0 0 {name=l181 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1840 1850 0 1 {name=l182 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1840 1820 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {NMOS alone, gate side near 0.5 V} 1780 1865 0 0 0.2 0.2 {}
