v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1600 -760 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -1600 -100 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -260 -400 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 260 -400 0 1 {name=p3 lab=INN}
C {devices/opin.sym} 4740 380 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 4740 -460 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} -1500 40 0 0 {name=p6 lab=VCMO}
C {devices/ipin.sym} -1320 -400 0 0 {name=p7 lab=VCMI}
C {devices/ipin.sym} -40 -260 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -1540 -650 0 0 {name=p9 lab=VBSH}
C {devices/ipin.sym} -1500 100 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -1500 140 0 0 {name=p11 lab=PH1B}
C {devices/ipin.sym} -1500 180 0 0 {name=p12 lab=PH2}
C {devices/ipin.sym} -1500 220 0 0 {name=p13 lab=PH2B}
T {REPLICA} -1600 -870 0 0 0.4 0.4 {}
T {MIRROR AND SHUNT} -500 -870 0 0 0.4 0.4 {}
T {INPUT PAIR AND TAIL} -300 -70 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 640 -870 0 0 0.4 0.4 {}
T {CMFB} 1900 -570 0 0 0.4 0.4 {}

N -1600 -760 -1500 -760 {lab=VDD}
N -1500 -760 -1280 -760 {lab=VDD}
N -1280 -760 -1060 -760 {lab=VDD}
N -1060 -760 -840 -760 {lab=VDD}
N -840 -760 -460 -760 {lab=VDD}
N -460 -760 -220 -760 {lab=VDD}
N -220 -760 220 -760 {lab=VDD}
N 220 -760 460 -760 {lab=VDD}
N 460 -760 800 -760 {lab=VDD}
N 800 -760 1020 -760 {lab=VDD}
N 1020 -760 1440 -760 {lab=VDD}
N 1440 -760 1660 -760 {lab=VDD}
N -1600 -100 -1280 -100 {lab=VSS}
N -1280 -100 -1060 -100 {lab=VSS}
N -1060 -100 0 -100 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -1520 -650 0 0 {name=msr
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
T {one finger of msp} -1490 -620 0 0 0.2 0.2 {}
N -1500 -650 -1500 -680 {lab=VDD}
N -1500 -680 -1500 -760 {lab=VDD}
N -1500 -620 -1500 -560 {lab=rt}
N -1500 -560 -1280 -560 {lab=rt}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -650 0 0 {name=m2r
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
T {one finger of m2p} -1270 -620 0 0 0.2 0.2 {}
N -1280 -650 -1280 -680 {lab=VDD}
N -1280 -680 -1280 -760 {lab=VDD}
N -1320 -650 -1320 -590 {lab=rt}
N -1320 -590 -1280 -590 {lab=rt}
N -1280 -620 -1280 -590 {lab=rt}
N -1280 -590 -1280 -560 {lab=rt}
N -1280 -560 -1120 -560 {lab=rt}
N -1120 -560 -1120 -650 {lab=rt}
N -1120 -650 -1100 -650 {lab=rt}
N -1280 -560 -1280 -430 {lab=rt}
C {devices/lab_wire.sym} -1160 -560 0 0 {name=l0 sig_type=std_logic lab=rt}
C {sky130_fd_pr/pfet_01v8.sym} -1080 -650 0 0 {name=m3r
W=1.8
L=0.5
nf=3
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
T {three fingers of m3p} -1050 -620 0 0 0.2 0.2 {}
N -1060 -650 -1060 -680 {lab=VDD}
N -1060 -680 -1060 -760 {lab=VDD}
N -1060 -620 -1060 -500 {lab=vbnr}
N -1060 -500 -1060 -460 {lab=vbnr}
N -1060 -460 -1060 -430 {lab=vbnr}
N -1060 -500 -840 -500 {lab=vbnr}
C {sky130_fd_pr/pfet_01v8.sym} -860 -650 0 0 {name=m5r
W=12
L=8
nf=6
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
T {m5p over 3, same units} -830 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -880 -650 0 0 {name=l58 sig_type=std_logic lab=VBSH}
N -840 -650 -840 -680 {lab=VDD}
N -840 -680 -840 -760 {lab=VDD}
N -840 -620 -840 -500 {lab=vbnr}
N -840 -500 -780 -500 {lab=vbnr}
C {devices/lab_pin.sym} -780 -500 0 1 {name=l1 sig_type=std_logic lab=vbnr}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -260 0 0 {name=m4r
W=2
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
T {one unit of m4p, sets vbnr} -1050 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1040 -400 0 1 {name=mcr
W=6
L=0.5
nf=3
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {one unit of mcp} -1020 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1020 -400 0 1 {name=l59 sig_type=std_logic lab=VCMO}
N -1100 -260 -1120 -260 {lab=vbnr}
N -1120 -260 -1120 -460 {lab=vbnr}
N -1120 -460 -1060 -460 {lab=vbnr}
N -1060 -370 -1060 -290 {lab=cr}
C {devices/lab_wire.sym} -1060 -330 0 0 {name=l60 sig_type=std_logic lab=cr}
N -1060 -260 -1060 -230 {lab=VSS}
N -1060 -230 -1060 -100 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1300 -400 0 0 {name=m1r
W=5
L=0.9
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {one finger of m1p, at VCMI} -1270 -370 0 0 0.2 0.2 {}
N -1280 -370 -1280 -290 {lab=rs}
C {devices/lab_wire.sym} -1280 -330 0 0 {name=l2 sig_type=std_logic lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -260 0 0 {name=mtr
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
T {one finger of mt} -1270 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1320 -260 0 0 {name=l3 sig_type=std_logic lab=VBN}
N -1280 -260 -1280 -230 {lab=VSS}
N -1280 -230 -1280 -100 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -480 -650 0 0 {name=msp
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
T {L = 2 for matching of k} -450 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 -650 0 0 {name=l4 sig_type=std_logic lab=VBSH}
N -460 -650 -460 -680 {lab=VDD}
N -460 -680 -460 -760 {lab=VDD}
N -460 -620 -460 -560 {lab=dp}
N -460 -560 -220 -560 {lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} -240 -650 0 0 {name=m2p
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
T {short for a high mirror pole} -210 -620 0 0 0.2 0.2 {}
N -220 -650 -220 -680 {lab=VDD}
N -220 -680 -220 -760 {lab=VDD}
N -260 -650 -260 -590 {lab=dp}
N -260 -590 -220 -590 {lab=dp}
N -220 -620 -220 -590 {lab=dp}
N -220 -590 -220 -560 {lab=dp}
N -220 -560 -220 -500 {lab=dp}
N -220 -500 -220 -430 {lab=dp}
N -220 -500 640 -500 {lab=dp}
C {devices/lab_wire.sym} 400 -500 0 0 {name=l5 sig_type=std_logic lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} 240 -650 0 1 {name=m2n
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
T {short for a high mirror pole} 210 -620 0 1 0.2 0.2 {}
N 220 -650 220 -680 {lab=VDD}
N 220 -680 220 -760 {lab=VDD}
N 260 -650 260 -590 {lab=dn}
N 260 -590 220 -590 {lab=dn}
N 220 -620 220 -590 {lab=dn}
N 220 -590 220 -560 {lab=dn}
N 220 -560 220 -430 {lab=dn}
N 220 -560 460 -560 {lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 480 -650 0 1 {name=msn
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
T {L = 2 for matching of k} 450 -620 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l6 sig_type=std_logic lab=VBSH}
N 460 -650 460 -680 {lab=VDD}
N 460 -680 460 -760 {lab=VDD}
N 460 -620 460 -560 {lab=dn}
N 460 -560 1280 -560 {lab=dn}
C {devices/lab_wire.sym} 600 -560 0 0 {name=l7 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -240 -400 0 0 {name=m1p
W=45
L=0.9
nf=9
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {40 um2 per side for flicker} -210 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 240 -400 0 1 {name=m1n
W=45
L=0.9
nf=9
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {40 um2 per side for flicker} 210 -370 0 1 0.2 0.2 {}
N -220 -370 -220 -330 {lab=tail}
N -220 -330 0 -330 {lab=tail}
N 220 -370 220 -330 {lab=tail}
N 0 -330 220 -330 {lab=tail}
N 0 -330 0 -290 {lab=tail}
C {devices/lab_wire.sym} 120 -330 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=mt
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
T {wide so it fits 0.25 V at ss_cold} 10 -230 0 0 0.2 0.2 {}
N 0 -260 0 -230 {lab=VSS}
N 0 -230 0 -100 {lab=VSS}

N 640 -500 720 -500 {lab=dp}
N 720 -500 720 -650 {lab=dp}
N 720 -650 760 -650 {lab=dp}
N 640 -500 640 -380 {lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -350 0 0 {name=clsp model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {couples about 2 % (PH1) to 4 % (PH2) of dp onto ngp, class-AB drive;
the kit's smallest, as a larger share costs phase margin} 450 -300 0 0 0.2 0.2 {}
N 640 -320 640 -200 {lab=ngp}
N 640 -200 760 -200 {lab=ngp}
N 640 -200 640 440 {lab=ngp}
C {devices/lab_wire.sym} 720 -200 0 0 {name=l9 sig_type=std_logic lab=ngp}
C {sky130_fd_pr/pfet_01v8.sym} 780 -650 0 0 {name=m3p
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
T {same as m2p, 1:1 mirror} 810 -620 0 0 0.2 0.2 {}
N 800 -650 800 -680 {lab=VDD}
N 800 -680 800 -760 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=m5p
W=36
L=8
nf=18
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
T {L = 8 so the source barely
loads the output} 1030 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l10 sig_type=std_logic lab=VBSH}
N 1020 -650 1020 -680 {lab=VDD}
N 1020 -680 1020 -760 {lab=VDD}
N 800 -620 800 -590 {lab=OUTP}
N 1020 -620 1020 -590 {lab=OUTP}
N 800 -590 1020 -590 {lab=OUTP}
N 800 -590 800 -460 {lab=OUTP}
N 800 -460 800 -360 {lab=OUTP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 780 -330 0 0 {name=mcp
W=18
L=0.5
nf=9
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, gate at VCMO,
keeps m4p saturated} 830 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l61 sig_type=std_logic lab=VCMO}
N 800 -300 800 -230 {lab=cp}
C {devices/lab_wire.sym} 800 -265 0 0 {name=l62 sig_type=std_logic lab=cp}
N 800 -460 860 -460 {lab=OUTP}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=m4p
W=6
L=1
nf=3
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
T {short for a light gate,
the cascode gives the gain} 810 -120 0 0 0.2 0.2 {}
N 800 -200 800 -170 {lab=VSS}
N 800 -170 800 -150 {lab=VSS}
C {devices/lab_pin.sym} 800 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}

N 1280 -560 1360 -560 {lab=dn}
N 1360 -560 1360 -650 {lab=dn}
N 1360 -650 1400 -650 {lab=dn}
N 1280 -560 1280 -380 {lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -350 0 0 {name=clsn model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {couples about 2 % (PH1) to 4 % (PH2) of dn onto ngn, class-AB drive;
the kit's smallest, as a larger share costs phase margin} 1090 -300 0 0 0.2 0.2 {}
N 1280 -320 1280 -200 {lab=ngn}
N 1280 -200 1400 -200 {lab=ngn}
N 1280 -200 1280 -40 {lab=ngn}
N 1280 -40 1980 -40 {lab=ngn}
C {devices/lab_wire.sym} 1360 -200 0 0 {name=l13 sig_type=std_logic lab=ngn}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -650 0 0 {name=m3n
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
T {same as m2n, 1:1 mirror} 1450 -620 0 0 0.2 0.2 {}
N 1440 -650 1440 -680 {lab=VDD}
N 1440 -680 1440 -760 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -650 0 0 {name=m5n
W=36
L=8
nf=18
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
T {L = 8 so the source barely
loads the output} 1670 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l14 sig_type=std_logic lab=VBSH}
N 1660 -650 1660 -680 {lab=VDD}
N 1660 -680 1660 -760 {lab=VDD}
N 1440 -620 1440 -590 {lab=OUTN}
N 1660 -620 1660 -590 {lab=OUTN}
N 1440 -590 1660 -590 {lab=OUTN}
N 1440 -590 1440 -460 {lab=OUTN}
N 1440 -460 1440 -360 {lab=OUTN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1420 -330 0 0 {name=mcn
W=18
L=0.5
nf=9
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, gate at VCMO,
keeps m4n saturated} 1470 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l63 sig_type=std_logic lab=VCMO}
N 1440 -300 1440 -230 {lab=cn}
C {devices/lab_wire.sym} 1440 -265 0 0 {name=l64 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -200 0 0 {name=m4n
W=6
L=1
nf=3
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
T {short for a light gate,
the cascode gives the gain} 1450 -120 0 0 0.2 0.2 {}
N 1440 -200 1440 -170 {lab=VSS}
N 1440 -170 1440 -150 {lab=VSS}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}

N 1440 -460 1980 -460 {lab=OUTN}
N 1980 -460 2480 -460 {lab=OUTN}
N 2480 -460 2680 -460 {lab=OUTN}
N 2680 -460 3440 -460 {lab=OUTN}
N 3440 -460 3940 -460 {lab=OUTN}
N 3940 -460 4140 -460 {lab=OUTN}
N 4140 -460 4740 -460 {lab=OUTN}
N 640 440 3320 440 {lab=ngp}
N 3320 440 3320 -40 {lab=ngp}
N 3320 -40 3440 -40 {lab=ngp}
N 4140 380 4740 380 {lab=OUTP}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -250 0 0 {name=ccnn model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
T {so ngn follows the output CM; its size sets the gate's share of dn} 1995 -215 0 0 0.2 0.2 {}
N 1980 -460 1980 -280 {lab=OUTN}
N 1980 -220 1980 -40 {lab=ngn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 170 2 1 {name=ccpn model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
T {so ngn follows the output CM; its size sets the gate's share of dn} 1995 105 0 0 0.2 0.2 {}
N 1980 140 1980 -40 {lab=ngn}
N 1980 200 1980 380 {lab=OUTP}
N 1940 380 1980 380 {lab=OUTP}
N 1980 380 2480 380 {lab=OUTP}
N 2480 380 2680 380 {lab=OUTP}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l16 sig_type=std_logic lab=OUTP}
N 1980 -40 2240 -40 {lab=ngn}
N 2240 -40 2880 -40 {lab=ngn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2220 -110 0 0 {name=gd2
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {takes back g3 and g4 charge} 2250 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -110 0 0 {name=l17 sig_type=std_logic lab=PH1B}
N 2240 -140 2240 -170 {lab=ngn}
N 2240 -170 2360 -170 {lab=ngn}
N 2360 -170 2360 -60 {lab=ngn}
N 2360 -60 2240 -60 {lab=ngn}
N 2240 -80 2240 -60 {lab=ngn}
N 2240 -60 2240 -40 {lab=ngn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 -370 2 1 {name=s4n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2490 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 -370 0 0 {name=l18 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2660 -370 0 0 {name=s4p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 2690 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -370 0 0 {name=l19 sig_type=std_logic lab=PH1B}
N 2480 -400 2480 -460 {lab=OUTN}
N 2680 -400 2680 -460 {lab=OUTN}
N 2480 -340 2480 -310 {lab=rnn}
N 2680 -340 2680 -310 {lab=rnn}
N 2480 -310 2680 -310 {lab=rnn}
N 2680 -310 2880 -310 {lab=rnn}
N 2480 -310 2480 -250 {lab=rnn}
N 2680 -310 2680 -250 {lab=rnn}
C {devices/lab_wire.sym} 2840 -310 0 0 {name=l20 sig_type=std_logic lab=rnn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 -220 0 0 {name=s8n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2490 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 -220 0 0 {name=l21 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2660 -220 2 1 {name=s8p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 2690 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -220 0 0 {name=l22 sig_type=std_logic lab=PH2B}
N 2480 -190 2480 -160 {lab=VCMO}
N 2680 -190 2680 -160 {lab=VCMO}
N 2480 -160 2680 -160 {lab=VCMO}
C {devices/lab_pin.sym} 2480 -160 0 0 {name=l23 sig_type=std_logic lab=VCMO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -250 0 0 {name=crnn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {1.6 Mohm at 6.4 MHz, in-band refresh noise a quarter of 2.5 um} 2895 -215 0 0 0.2 0.2 {}
N 2880 -310 2880 -280 {lab=rnn}
N 2880 -220 2880 -170 {lab=gnn}
N 2880 -170 3100 -170 {lab=gnn}
N 2880 -170 2880 -140 {lab=gnn}
N 3100 -170 3100 -140 {lab=gnn}
C {devices/lab_wire.sym} 2880 -190 0 0 {name=l24 sig_type=std_logic lab=gnn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2860 -110 0 0 {name=g4
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2890 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 -110 0 0 {name=l25 sig_type=std_logic lab=PH1}
N 2880 -80 2880 -40 {lab=ngn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3080 -110 0 0 {name=g8
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3110 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 -110 0 0 {name=l26 sig_type=std_logic lab=PH2}
N 3100 -80 3100 -40 {lab=vbnr}
N 3100 -40 3100 0 {lab=vbnr}
C {devices/lab_pin.sym} 3100 -40 0 1 {name=l27 sig_type=std_logic lab=vbnr}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 290 0 0 {name=s3n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2490 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 290 0 0 {name=l28 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2660 290 2 1 {name=s3p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 2690 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 290 0 0 {name=l29 sig_type=std_logic lab=PH1B}
N 2480 320 2480 380 {lab=OUTP}
N 2680 320 2680 380 {lab=OUTP}
N 2480 260 2480 230 {lab=rpn}
N 2680 260 2680 230 {lab=rpn}
N 2480 230 2680 230 {lab=rpn}
N 2680 230 2880 230 {lab=rpn}
N 2480 230 2480 170 {lab=rpn}
N 2680 230 2680 170 {lab=rpn}
C {devices/lab_wire.sym} 2840 230 0 0 {name=l30 sig_type=std_logic lab=rpn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 140 2 1 {name=s7n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2490 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 140 0 0 {name=l31 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2660 140 0 0 {name=s7p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 2690 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 140 0 0 {name=l32 sig_type=std_logic lab=PH2B}
N 2480 110 2480 80 {lab=VCMO}
N 2680 110 2680 80 {lab=VCMO}
N 2480 80 2680 80 {lab=VCMO}
C {devices/lab_pin.sym} 2480 80 0 0 {name=l33 sig_type=std_logic lab=VCMO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 170 2 1 {name=crpn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {1.6 Mohm at 6.4 MHz, in-band refresh noise a quarter of 2.5 um} 2895 105 0 0 0.2 0.2 {}
N 2880 230 2880 200 {lab=rpn}
N 2880 140 2880 90 {lab=gpn}
N 2880 90 3100 90 {lab=gpn}
N 2880 90 2880 60 {lab=gpn}
N 3100 90 3100 60 {lab=gpn}
C {devices/lab_wire.sym} 2880 110 0 0 {name=l34 sig_type=std_logic lab=gpn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2860 30 2 1 {name=g3
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 2890 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 30 0 0 {name=l35 sig_type=std_logic lab=PH1}
N 2880 0 2880 -40 {lab=ngn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3080 30 2 1 {name=g7
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3110 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 30 0 0 {name=l36 sig_type=std_logic lab=PH2}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -250 0 0 {name=ccnp model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
T {so ngp follows the output CM; its size sets the gate's share of dp} 3455 -215 0 0 0.2 0.2 {}
N 3440 -460 3440 -280 {lab=OUTN}
N 3440 -220 3440 -40 {lab=ngp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 170 2 1 {name=ccpp model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
T {so ngp follows the output CM; its size sets the gate's share of dp} 3455 105 0 0 0.2 0.2 {}
N 3440 140 3440 -40 {lab=ngp}
N 3440 200 3440 380 {lab=OUTP}
N 3400 380 3440 380 {lab=OUTP}
N 3440 380 3940 380 {lab=OUTP}
N 3940 380 4140 380 {lab=OUTP}
C {devices/lab_pin.sym} 3400 380 0 0 {name=l37 sig_type=std_logic lab=OUTP}
N 3440 -40 3700 -40 {lab=ngp}
N 3700 -40 4340 -40 {lab=ngp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3680 -110 0 0 {name=gd1
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {takes back g1 and g2 charge} 3710 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3660 -110 0 0 {name=l38 sig_type=std_logic lab=PH1B}
N 3700 -140 3700 -170 {lab=ngp}
N 3700 -170 3820 -170 {lab=ngp}
N 3820 -170 3820 -60 {lab=ngp}
N 3820 -60 3700 -60 {lab=ngp}
N 3700 -80 3700 -60 {lab=ngp}
N 3700 -60 3700 -40 {lab=ngp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 -370 2 1 {name=s2n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3950 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3900 -370 0 0 {name=l39 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4120 -370 0 0 {name=s2p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 4150 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4100 -370 0 0 {name=l40 sig_type=std_logic lab=PH1B}
N 3940 -400 3940 -460 {lab=OUTN}
N 4140 -400 4140 -460 {lab=OUTN}
N 3940 -340 3940 -310 {lab=rnp}
N 4140 -340 4140 -310 {lab=rnp}
N 3940 -310 4140 -310 {lab=rnp}
N 4140 -310 4340 -310 {lab=rnp}
N 3940 -310 3940 -250 {lab=rnp}
N 4140 -310 4140 -250 {lab=rnp}
C {devices/lab_wire.sym} 4300 -310 0 0 {name=l41 sig_type=std_logic lab=rnp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 -220 0 0 {name=s6n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3950 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3900 -220 0 0 {name=l42 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4120 -220 2 1 {name=s6p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 4150 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4100 -220 0 0 {name=l43 sig_type=std_logic lab=PH2B}
N 3940 -190 3940 -160 {lab=VCMO}
N 4140 -190 4140 -160 {lab=VCMO}
N 3940 -160 4140 -160 {lab=VCMO}
C {devices/lab_pin.sym} 3940 -160 0 0 {name=l44 sig_type=std_logic lab=VCMO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 -250 0 0 {name=crnp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {1.6 Mohm at 6.4 MHz, in-band refresh noise a quarter of 2.5 um} 4355 -215 0 0 0.2 0.2 {}
N 4340 -310 4340 -280 {lab=rnp}
N 4340 -220 4340 -170 {lab=gnp}
N 4340 -170 4560 -170 {lab=gnp}
N 4340 -170 4340 -140 {lab=gnp}
N 4560 -170 4560 -140 {lab=gnp}
C {devices/lab_wire.sym} 4340 -190 0 0 {name=l45 sig_type=std_logic lab=gnp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4320 -110 0 0 {name=g2
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 4350 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4300 -110 0 0 {name=l46 sig_type=std_logic lab=PH1}
N 4340 -80 4340 -40 {lab=ngp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4540 -110 0 0 {name=g6
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 4570 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -110 0 0 {name=l47 sig_type=std_logic lab=PH2}
N 4560 -80 4560 -40 {lab=vbnr}
N 4560 -40 4560 0 {lab=vbnr}
C {devices/lab_pin.sym} 4560 -40 0 1 {name=l48 sig_type=std_logic lab=vbnr}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 290 0 0 {name=s1n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3950 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3900 290 0 0 {name=l49 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4120 290 2 1 {name=s1p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 4150 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4100 290 0 0 {name=l50 sig_type=std_logic lab=PH1B}
N 3940 320 3940 380 {lab=OUTP}
N 4140 320 4140 380 {lab=OUTP}
N 3940 260 3940 230 {lab=rpp}
N 4140 260 4140 230 {lab=rpp}
N 3940 230 4140 230 {lab=rpp}
N 4140 230 4340 230 {lab=rpp}
N 3940 230 3940 170 {lab=rpp}
N 4140 230 4140 170 {lab=rpp}
C {devices/lab_wire.sym} 4300 230 0 0 {name=l51 sig_type=std_logic lab=rpp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 140 2 1 {name=s5n
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 3950 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3900 140 0 0 {name=l52 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4120 140 0 0 {name=s5p
W=0.84
L=0.35
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {minimum L, twice NMOS W} 4150 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4100 140 0 0 {name=l53 sig_type=std_logic lab=PH2B}
N 3940 110 3940 80 {lab=VCMO}
N 4140 110 4140 80 {lab=VCMO}
N 3940 80 4140 80 {lab=VCMO}
C {devices/lab_pin.sym} 3940 80 0 0 {name=l54 sig_type=std_logic lab=VCMO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 170 2 1 {name=crpp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {1.6 Mohm at 6.4 MHz, in-band refresh noise a quarter of 2.5 um} 4355 105 0 0 0.2 0.2 {}
N 4340 230 4340 200 {lab=rpp}
N 4340 140 4340 90 {lab=gpp}
N 4340 90 4560 90 {lab=gpp}
N 4340 90 4340 60 {lab=gpp}
N 4560 90 4560 60 {lab=gpp}
C {devices/lab_wire.sym} 4340 110 0 0 {name=l55 sig_type=std_logic lab=gpp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4320 30 2 1 {name=g1
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 4350 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l56 sig_type=std_logic lab=PH1}
N 4340 0 4340 -40 {lab=ngp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4540 30 2 1 {name=g5
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum size, least charge} 4570 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l57 sig_type=std_logic lab=PH2}

