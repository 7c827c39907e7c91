v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 200 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 800 -100 0 1 {name=p4 lab=INN}
C {devices/ipin.sym} -800 60 0 0 {name=p5 lab=PH1D}
C {devices/ipin.sym} -800 120 0 0 {name=p6 lab=PH2D}
C {devices/opin.sym} 3840 1400 0 0 {name=p7 lab=DOUT}
C {devices/opin.sym} 3840 -570 0 0 {name=p8 lab=DACP}
C {devices/opin.sym} 3840 -50 0 0 {name=p9 lab=DACPB}
C {devices/opin.sym} 3840 400 0 0 {name=p10 lab=DACN}
C {devices/opin.sym} 3840 920 0 0 {name=p11 lab=DACNB}
N -800 60 -720 60 {lab=PH1D}
C {devices/lab_pin.sym} -720 60 0 1 {name=l1 sig_type=std_logic lab=PH1D}
N -800 120 -720 120 {lab=PH2D}
C {devices/lab_pin.sym} -720 120 0 1 {name=l2 sig_type=std_logic lab=PH2D}
T {REGENERATIVE STAGE} -640 -820 0 0 0.4 0.4 {}
N -800 -700 3620 -700 {lab=VDD}
N -800 200 1700 200 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} -460 -500 0 0 {name=MRP1
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {reset, small load on output} -430 -462 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -500 0 0 {name=l3 sig_type=std_logic lab=PH1D}
N -440 -700 -440 -530 {lab=VDD}
N -440 -470 -440 -430 {lab=regen_p}
N -440 -430 -100 -430 {lab=regen_p}
C {sky130_fd_pr/pfet3_01v8.sym} -80 -500 0 1 {name=MCP1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {regeneration, matched pair} -230 -462 0 0 0.2 0.2 {}
N -100 -700 -100 -530 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 80 -500 0 0 {name=MCP2
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {regeneration, matched pair} 110 -462 0 0 0.2 0.2 {}
N 100 -700 100 -530 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -500 0 1 {name=MRP2
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {reset, small load on output} 305 -462 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l4 sig_type=std_logic lab=PH1D}
N 440 -700 440 -530 {lab=VDD}
N 440 -470 440 -430 {lab=regen_n}
N 440 -430 100 -430 {lab=regen_n}

N -100 -470 -100 -330 {lab=regen_p}
N 100 -470 100 -330 {lab=regen_n}
C {devices/lab_wire.sym} -100 -345 0 0 {name=l5 sig_type=std_logic lab=regen_p}
C {devices/lab_wire.sym} 100 -345 0 1 {name=l6 sig_type=std_logic lab=regen_n}
N -60 -500 -60 -300 {lab=regen_n}
N 60 -500 60 -300 {lab=regen_p}
N -100 -400 60 -400 {lab=regen_p}
N 100 -370 -60 -370 {lab=regen_n}
C {sky130_fd_pr/nfet3_01v8.sym} -80 -300 0 1 {name=MCN1
W=1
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
model=nfet_01v8
spiceprefix=X
}
T {regeneration, matched pair} -230 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -300 0 0 {name=MCN2
W=1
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
model=nfet_01v8
spiceprefix=X
}
T {regeneration, matched pair} 110 -262 0 0 0.2 0.2 {}
N -100 -270 -100 -130 {lab=pair_p}
N 100 -270 100 -130 {lab=pair_n}
C {devices/lab_wire.sym} -100 -150 0 0 {name=l7 sig_type=std_logic lab=pair_p}
C {devices/lab_wire.sym} 100 -150 0 1 {name=l8 sig_type=std_logic lab=pair_n}

C {sky130_fd_pr/pfet3_01v8.sym} -620 -250 0 0 {name=MRP3
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {resets the pair drain} -590 -185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -640 -250 0 0 {name=l9 sig_type=std_logic lab=PH1D}
N -600 -700 -600 -280 {lab=VDD}
N -600 -220 -600 -200 {lab=pair_p}
N -600 -200 -100 -200 {lab=pair_p}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -250 0 1 {name=MRP4
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {resets the pair drain} 500 -185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l10 sig_type=std_logic lab=PH1D}
N 600 -700 600 -280 {lab=VDD}
N 600 -220 600 -200 {lab=pair_n}
N 600 -200 100 -200 {lab=pair_n}

C {sky130_fd_pr/nfet3_01v8.sym} -120 -100 0 0 {name=MIN1
W=4
L=0.3
nf=2
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {long enough for low offset} -330 -80 0 0 0.2 0.2 {}
N -800 -100 -140 -100 {lab=INP}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -100 0 1 {name=MIN2
W=4
L=0.3
nf=2
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {long enough for low offset} 210 -80 0 0 0.2 0.2 {}
N 140 -100 800 -100 {lab=INN}
N -100 -70 -100 -40 {lab=tail}
N -100 -40 100 -40 {lab=tail}
N 100 -40 100 -70 {lab=tail}
N 0 -40 0 -30 {lab=tail}
C {devices/lab_wire.sym} -50 -40 0 0 {name=l11 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} -20 0 0 0 {name=MTAIL
W=2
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
model=nfet_01v8
spiceprefix=X
}
T {fast evaluation, no static current} 10 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l12 sig_type=std_logic lab=PH1D}
N 0 30 0 200 {lab=VSS}

T {ISOLATION INVERTERS} 880 -820 0 0 0.4 0.4 {}
T {SR LATCH} 1460 -820 0 0 0.4 0.4 {}
N 900 -570 980 -570 {}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l101 sig_type=std_logic lab=regen_p}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -630 0 0 {name=MBPP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {equal input load} 1030 -638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -510 0 0 {name=MBPN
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
model=nfet_01v8
spiceprefix=X
}
T {same load on both nodes whatever the latch holds} 1030 -518 0 0 0.2 0.2 {}
N 980 -630 980 -510 {}
N 1020 -600 1020 -540 {}
N 1020 -660 1020 -700 {}
N 1020 -480 1020 -440 {}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 900 70 980 70 {}
C {devices/lab_pin.sym} 900 70 0 0 {name=l103 sig_type=std_logic lab=regen_n}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 10 0 0 {name=MBNP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as the other side} 1030 2 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 130 0 0 {name=MBNN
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
model=nfet_01v8
spiceprefix=X
}
N 980 10 980 130 {}
N 1020 40 1020 100 {}
N 1020 -20 1020 -60 {}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l104 sig_type=std_logic lab=VDD}
N 1020 160 1020 200 {}
N 1020 -570 1520 -570 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -570 0 0 {name=MLBPA
W=1.68
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {series pull-up, resolves within 1 ns} 1590 -578 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -480 0 0 {name=MLBPB
W=1.68
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 -360 0 0 {name=MLBNA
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 -360 0 0 {name=MLBNB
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
model=nfet_01v8
spiceprefix=X
}
N 1580 -600 1580 -700 {}
N 1580 -540 1580 -510 {}
N 1580 -450 1580 -420 {}
N 1580 -420 1580 -390 {}
N 1580 -420 1700 -420 {}
N 1700 -420 1700 -390 {}
N 1580 -330 1580 -300 {}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 1700 -330 1700 -300 {}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 1520 -570 1520 -360 {}
N 1520 -570 1540 -570 {}
N 1520 -360 1540 -360 {}
N 1530 -480 1540 -480 {}
C {devices/lab_pin.sym} 1530 -480 0 0 {name=l107 sig_type=std_logic lab=decision}
N 1640 -360 1660 -360 {}
C {devices/lab_pin.sym} 1640 -360 0 0 {name=l108 sig_type=std_logic lab=decision}
N 1700 -420 1800 -420 {}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l109 sig_type=std_logic lab=decision_b}
N 1020 70 1520 70 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -60 0 0 {name=MLAPA
W=1.68
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as the other gate} 1590 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 30 0 0 {name=MLAPB
W=1.68
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 150 0 0 {name=MLANA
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 150 0 0 {name=MLANB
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
model=nfet_01v8
spiceprefix=X
}
N 1580 -90 1580 -130 {}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l110 sig_type=std_logic lab=VDD}
N 1580 -30 1580 0 {}
N 1580 60 1580 90 {}
N 1580 90 1580 120 {}
N 1580 90 1700 90 {}
N 1700 90 1700 120 {}
N 1580 180 1580 200 {}
N 1700 180 1700 200 {}
N 1520 -60 1520 150 {}
N 1520 -60 1540 -60 {}
N 1520 150 1540 150 {}
N 1530 30 1540 30 {}
C {devices/lab_pin.sym} 1530 30 0 0 {name=l111 sig_type=std_logic lab=decision_b}
N 1640 150 1660 150 {}
C {devices/lab_pin.sym} 1640 150 0 0 {name=l112 sig_type=std_logic lab=decision_b}
N 1700 90 1800 90 {}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l113 sig_type=std_logic lab=decision}
T {DACP SELECT} 2360 -820 0 0 0.4 0.4 {}
T {DACN SELECT} 2360 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 -630 0 0 {name=MDACPGPA
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {gated by PH2D} 2430 -598 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -630 0 0 {name=l30 sig_type=std_logic lab=PH2D}
C {sky130_fd_pr/pfet3_01v8.sym} 2640 -630 0 0 {name=MDACPGPB
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {matches the PH2D side} 2670 -598 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l31 sig_type=std_logic lab=decision}
N 2420 -700 2420 -660 {lab=VDD}
N 2660 -700 2660 -660 {lab=VDD}
N 2420 -600 2420 -570 {lab=dacp_sel}
N 2660 -600 2660 -570 {lab=dacp_sel}
N 2420 -570 2800 -570 {lab=dacp_sel}
C {devices/lab_wire.sym} 2720 -570 0 0 {name=l32 sig_type=std_logic lab=dacp_sel}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 -510 0 0 {name=MDACPGNA
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {stacked, twice the inverter} 2430 -475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -510 0 0 {name=l33 sig_type=std_logic lab=PH2D}
N 2420 -570 2420 -540 {lab=dacp_sel}
N 2420 -480 2420 -420 {lab=dacpg_s}
C {devices/lab_wire.sym} 2420 -445 0 0 {name=l34 sig_type=std_logic lab=dacpg_s}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 -390 0 0 {name=MDACPGNB
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {stacked, twice the inverter} 2430 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -390 0 0 {name=l35 sig_type=std_logic lab=decision}
N 2420 -360 2420 -340 {lab=VSS}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 2740 -570 2740 -50 {lab=dacp_sel}
N 2740 -50 2840 -50 {lab=dacp_sel}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 -630 0 0 {name=MDACPTP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {stands in for one inverter} 2890 -598 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 -630 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 -510 0 0 {name=MDACPTN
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
model=nfet_01v8
spiceprefix=X
}
T {stands in for
one inverter} 2890 -445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 -510 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 2880 -600 2880 -540 {lab=dacp_c0}
N 2880 -660 2880 -680 {lab=dacp_sel}
N 2880 -680 2800 -680 {lab=dacp_sel}
N 2800 -680 2800 -460 {lab=dacp_sel}
N 2800 -460 2880 -460 {lab=dacp_sel}
N 2880 -460 2880 -480 {lab=dacp_sel}
N 2880 -570 3560 -570 {lab=dacp_c0}
C {devices/lab_wire.sym} 3520 -570 0 0 {name=l39 sig_type=std_logic lab=dacp_c0}
C {sky130_fd_pr/pfet3_01v8.sym} 2880 -110 0 0 {name=MDACPC1P
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {first stage, complement} 2910 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 10 0 0 {name=MDACPC1N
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
model=nfet_01v8
spiceprefix=X
}
T {first stage, complement} 2910 45 0 0 0.2 0.2 {}
N 2900 -140 2900 -160 {lab=VDD}
C {devices/lab_pin.sym} 2900 -160 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 2900 40 2900 80 {lab=VSS}
N 2900 -80 2900 -20 {lab=dacp_t1}
N 2840 -110 2860 -110 {lab=dacp_sel}
N 2840 10 2860 10 {lab=dacp_sel}
N 2840 -110 2840 10 {lab=dacp_sel}
N 2900 -50 3560 -50 {lab=dacp_t1}
C {devices/lab_wire.sym} 3520 -50 0 0 {name=l41 sig_type=std_logic lab=dacp_t1}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 -370 0 0 {name=MDACPXAP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3070 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3040 -250 0 0 {name=MDACPXAN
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
model=nfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3070 -215 0 0 0.2 0.2 {}
N 3060 -400 3060 -420 {lab=VDD}
C {devices/lab_pin.sym} 3060 -420 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 3060 -220 3060 -200 {lab=VSS}
C {devices/lab_pin.sym} 3060 -200 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 3060 -340 3060 -280 {lab=dacp_t1}
N 3000 -570 3000 -250 {lab=dacp_c0}
N 3000 -370 3020 -370 {lab=dacp_c0}
N 3000 -250 3020 -250 {lab=dacp_c0}
N 3060 -290 3220 -290 {lab=dacp_t1}
N 3220 -290 3220 -50 {lab=dacp_t1}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -370 0 1 {name=MDACPXBP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3450 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -250 0 1 {name=MDACPXBN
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
model=nfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3450 -215 0 0 0.2 0.2 {}
N 3380 -400 3380 -420 {lab=VDD}
C {devices/lab_pin.sym} 3380 -420 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 3380 -220 3380 -200 {lab=VSS}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 3380 -340 3380 -280 {lab=dacp_c0}
N 3440 -370 3440 -50 {lab=dacp_t1}
N 3420 -370 3440 -370 {lab=dacp_t1}
N 3420 -250 3440 -250 {lab=dacp_t1}
N 3380 -330 3180 -330 {lab=dacp_c0}
N 3180 -330 3180 -570 {lab=dacp_c0}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 -630 0 0 {name=MDACPDP
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 EN and 50 fF} 3630 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -510 0 0 {name=MDACPDN
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {4 EN and 50 fF} 3630 -475 0 0 0.2 0.2 {}
N 3620 -700 3620 -660 {lab=VDD}
N 3620 -480 3620 -460 {lab=VSS}
C {devices/lab_pin.sym} 3620 -460 0 0 {name=l46 sig_type=std_logic lab=VSS}
N 3620 -600 3620 -540 {lab=DACP}
N 3560 -630 3580 -630 {lab=dacp_c0}
N 3560 -510 3580 -510 {lab=dacp_c0}
N 3560 -630 3560 -510 {lab=dacp_c0}
N 3620 -570 3840 -570 {lab=DACP}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 -110 0 0 {name=MDACPC2P
W=4
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 ENB and 50 fF} 3630 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 10 0 0 {name=MDACPC2N
W=1.5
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
model=nfet_01v8
spiceprefix=X
}
T {4 ENB and 50 fF} 3630 45 0 0 0.2 0.2 {}
N 3620 -140 3620 -160 {lab=VDD}
C {devices/lab_pin.sym} 3620 -160 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 3620 40 3620 80 {lab=VSS}
N 3620 -80 3620 -20 {lab=DACPB}
N 3560 -110 3580 -110 {lab=dacp_t1}
N 3560 10 3580 10 {lab=dacp_t1}
N 3560 -110 3560 10 {lab=dacp_t1}
N 3620 -50 3840 -50 {lab=DACPB}
N 2860 80 3620 80 {lab=VSS}
C {devices/lab_pin.sym} 2860 80 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 2400 270 3620 270 {lab=VDD}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 340 0 0 {name=MDACNGPA
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {gated by PH2D} 2430 372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 340 0 0 {name=l50 sig_type=std_logic lab=PH2D}
C {sky130_fd_pr/pfet3_01v8.sym} 2640 340 0 0 {name=MDACNGPB
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {matches the PH2D side} 2670 372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 340 0 0 {name=l51 sig_type=std_logic lab=decision_b}
N 2420 270 2420 310 {lab=VDD}
N 2660 270 2660 310 {lab=VDD}
N 2420 370 2420 400 {lab=dacn_sel}
N 2660 370 2660 400 {lab=dacn_sel}
N 2420 400 2800 400 {lab=dacn_sel}
C {devices/lab_wire.sym} 2720 400 0 0 {name=l52 sig_type=std_logic lab=dacn_sel}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 460 0 0 {name=MDACNGNA
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {stacked, twice the inverter} 2430 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 460 0 0 {name=l53 sig_type=std_logic lab=PH2D}
N 2420 400 2420 430 {lab=dacn_sel}
N 2420 490 2420 550 {lab=dacng_s}
C {devices/lab_wire.sym} 2420 525 0 0 {name=l54 sig_type=std_logic lab=dacng_s}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 580 0 0 {name=MDACNGNB
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {stacked, twice the inverter} 2430 615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 580 0 0 {name=l55 sig_type=std_logic lab=decision_b}
N 2420 610 2420 630 {lab=VSS}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 2740 400 2740 920 {lab=dacn_sel}
N 2740 920 2840 920 {lab=dacn_sel}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 340 0 0 {name=MDACNTP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {stands in for one inverter} 2890 372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 340 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 460 0 0 {name=MDACNTN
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
model=nfet_01v8
spiceprefix=X
}
T {stands in for
one inverter} 2890 525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 460 0 0 {name=l58 sig_type=std_logic lab=VDD}
N 2880 370 2880 430 {lab=dacn_c0}
N 2880 310 2880 290 {lab=dacn_sel}
N 2880 290 2800 290 {lab=dacn_sel}
N 2800 290 2800 510 {lab=dacn_sel}
N 2800 510 2880 510 {lab=dacn_sel}
N 2880 510 2880 490 {lab=dacn_sel}
N 2880 400 3560 400 {lab=dacn_c0}
C {devices/lab_wire.sym} 3520 400 0 0 {name=l59 sig_type=std_logic lab=dacn_c0}
C {sky130_fd_pr/pfet3_01v8.sym} 2880 860 0 0 {name=MDACNC1P
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {first stage, complement} 2910 892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 980 0 0 {name=MDACNC1N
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
model=nfet_01v8
spiceprefix=X
}
T {first stage, complement} 2910 1015 0 0 0.2 0.2 {}
N 2900 830 2900 810 {lab=VDD}
C {devices/lab_pin.sym} 2900 810 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 2900 1010 2900 1050 {lab=VSS}
N 2900 890 2900 950 {lab=dacn_t1}
N 2840 860 2860 860 {lab=dacn_sel}
N 2840 980 2860 980 {lab=dacn_sel}
N 2840 860 2840 980 {lab=dacn_sel}
N 2900 920 3560 920 {lab=dacn_t1}
C {devices/lab_wire.sym} 3520 920 0 0 {name=l61 sig_type=std_logic lab=dacn_t1}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 600 0 0 {name=MDACNXAP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3070 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3040 720 0 0 {name=MDACNXAN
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
model=nfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3070 755 0 0 0.2 0.2 {}
N 3060 570 3060 550 {lab=VDD}
C {devices/lab_pin.sym} 3060 550 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 3060 750 3060 770 {lab=VSS}
C {devices/lab_pin.sym} 3060 770 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 3060 630 3060 690 {lab=dacn_t1}
N 3000 400 3000 720 {lab=dacn_c0}
N 3000 600 3020 600 {lab=dacn_c0}
N 3000 720 3020 720 {lab=dacn_c0}
N 3060 680 3220 680 {lab=dacn_t1}
N 3220 680 3220 920 {lab=dacn_t1}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 600 0 1 {name=MDACNXBP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3450 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 720 0 1 {name=MDACNXBN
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
model=nfet_01v8
spiceprefix=X
}
T {weak, aligns
complements} 3450 755 0 0 0.2 0.2 {}
N 3380 570 3380 550 {lab=VDD}
C {devices/lab_pin.sym} 3380 550 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 3380 750 3380 770 {lab=VSS}
C {devices/lab_pin.sym} 3380 770 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 3380 630 3380 690 {lab=dacn_c0}
N 3440 600 3440 920 {lab=dacn_t1}
N 3420 600 3440 600 {lab=dacn_t1}
N 3420 720 3440 720 {lab=dacn_t1}
N 3380 640 3180 640 {lab=dacn_c0}
N 3180 640 3180 400 {lab=dacn_c0}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 340 0 0 {name=MDACNDP
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 EN and 50 fF} 3630 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 460 0 0 {name=MDACNDN
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
T {4 EN and 50 fF} 3630 495 0 0 0.2 0.2 {}
N 3620 270 3620 310 {lab=VDD}
N 3620 490 3620 510 {lab=VSS}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 3620 370 3620 430 {lab=DACN}
N 3560 340 3580 340 {lab=dacn_c0}
N 3560 460 3580 460 {lab=dacn_c0}
N 3560 340 3560 460 {lab=dacn_c0}
N 3620 400 3840 400 {lab=DACN}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 860 0 0 {name=MDACNC2P
W=4
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 ENB and 50 fF} 3630 892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 980 0 0 {name=MDACNC2N
W=1.5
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
model=nfet_01v8
spiceprefix=X
}
T {4 ENB and 50 fF} 3630 1015 0 0 0.2 0.2 {}
N 3620 830 3620 810 {lab=VDD}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 3620 1010 3620 1050 {lab=VSS}
N 3620 890 3620 950 {lab=DACNB}
N 3560 860 3580 860 {lab=dacn_t1}
N 3560 980 3580 980 {lab=dacn_t1}
N 3560 860 3560 980 {lab=dacn_t1}
N 3620 920 3840 920 {lab=DACNB}
N 2860 1050 3620 1050 {lab=VSS}
C {devices/lab_pin.sym} 2860 1050 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {DOUT LATCH} 880 1220 0 0 0.4 0.4 {}
N 900 1400 980 1400 {}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l114 sig_type=std_logic lab=PH1D}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 1340 0 0 {name=MCKP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {clock for the latch} 1030 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1460 0 0 {name=MCKN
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
model=nfet_01v8
spiceprefix=X
}
N 980 1340 980 1460 {}
N 1020 1370 1020 1430 {}
N 1020 1310 1020 1270 {}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 1020 1490 1020 1530 {}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l116 sig_type=std_logic lab=VSS}
N 1020 1400 1100 1400 {}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l117 sig_type=std_logic lab=ph1d_b}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1340 0 0 {name=MSTP
W=0.42
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1460 0 0 {name=MSTN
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
model=nfet_01v8
spiceprefix=X
}
T {passes the decision while PH1D is low} 1230 1500 0 0 0.2 0.2 {}
N 1360 1340 1380 1340 {}
C {devices/lab_pin.sym} 1360 1340 0 0 {name=l118 sig_type=std_logic lab=PH1D}
N 1360 1460 1380 1460 {}
C {devices/lab_pin.sym} 1360 1460 0 0 {name=l119 sig_type=std_logic lab=ph1d_b}
N 1420 1370 1420 1430 {}
N 1300 1400 1420 1400 {}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l120 sig_type=std_logic lab=decision}
N 1420 1310 1460 1310 {}
N 1460 1310 1460 1490 {}
N 1460 1490 1420 1490 {}
N 1460 1400 1620 1400 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1340 0 0 {name=MSIP
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1460 0 0 {name=MSIN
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
model=nfet_01v8
spiceprefix=X
}
N 1620 1340 1620 1460 {}
N 1660 1370 1660 1430 {}
N 1660 1310 1660 1270 {}
C {devices/lab_pin.sym} 1660 1270 0 0 {name=l121 sig_type=std_logic lab=VDD}
N 1660 1490 1660 1530 {}
C {devices/lab_pin.sym} 1660 1530 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 1660 1400 1800 1400 {}
N 1800 1400 1980 1400 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 1340 0 0 {name=MDOP
W=1.68
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {DOUT: 50 fF} 2030 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1460 0 0 {name=MDON
W=0.84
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
model=nfet_01v8
spiceprefix=X
}
N 1980 1340 1980 1460 {}
N 2020 1370 2020 1430 {}
N 2020 1310 2020 1270 {}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l123 sig_type=std_logic lab=VDD}
N 2020 1490 2020 1530 {}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l124 sig_type=std_logic lab=VSS}
N 2020 1400 3840 1400 {}
N 1800 1400 1800 1540 {}
N 1800 1540 1500 1540 {}
N 1500 1540 1500 1700 {}
N 1500 1700 1540 1700 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 1640 0 0 {name=MSFP
W=0.42
L=0.3
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak keeper} 1590 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 1760 0 0 {name=MSFN
W=0.42
L=0.3
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1540 1640 1540 1760 {}
N 1580 1670 1580 1730 {}
N 1580 1610 1580 1570 {}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l125 sig_type=std_logic lab=VDD}
N 1580 1790 1580 1830 {}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1640 0 0 {name=MSKP
W=0.42
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1760 0 0 {name=MSKN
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
model=nfet_01v8
spiceprefix=X
}
T {holds while PH1D is high} 1230 1800 0 0 0.2 0.2 {}
N 1360 1640 1380 1640 {}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l127 sig_type=std_logic lab=ph1d_b}
N 1360 1760 1380 1760 {}
C {devices/lab_pin.sym} 1360 1760 0 0 {name=l128 sig_type=std_logic lab=PH1D}
N 1420 1670 1420 1730 {}
N 1420 1610 1460 1610 {}
N 1460 1610 1460 1790 {}
N 1460 1790 1420 1790 {}
N 1580 1700 1620 1700 {}
N 1620 1700 1620 1860 {}
N 1620 1860 1460 1860 {}
N 1460 1860 1460 1790 {}
N 1420 1700 1340 1700 {}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l129 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1460 1490 0 1 {name=l130 sig_type=std_logic lab=slave}
