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
C {devices/opin.sym} 3100 600 0 0 {name=p7 lab=DOUT}
C {devices/opin.sym} 3100 -630 0 0 {name=p8 lab=DACP}
C {devices/opin.sym} 3100 -450 0 0 {name=p9 lab=DACPB}
C {devices/opin.sym} 3100 -90 0 0 {name=p10 lab=DACN}
C {devices/opin.sym} 3100 90 0 0 {name=p11 lab=DACNB}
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
T {DAC SELECT} 2140 -820 0 0 0.4 0.4 {}
T {DOUT LATCH} 880 420 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -510 0 0 {name=MDPPA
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
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -510 0 0 {name=MDPPB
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
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -390 0 0 {name=MDPNA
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
T {in phase 2 only} 2230 -398 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -300 0 0 {name=MDPNB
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
N 2220 -540 2220 -580 {}
C {devices/lab_pin.sym} 2220 -580 0 0 {name=l114 sig_type=std_logic lab=VDD}
N 2340 -540 2340 -580 {}
C {devices/lab_pin.sym} 2340 -580 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 2220 -480 2340 -480 {}
N 2220 -480 2220 -420 {}
N 2220 -360 2220 -330 {}
N 2220 -270 2220 -240 {}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l116 sig_type=std_logic lab=VSS}
N 2160 -510 2160 -390 {}
N 2160 -510 2180 -510 {}
N 2160 -390 2180 -390 {}
N 2120 -450 2160 -450 {}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l117 sig_type=std_logic lab=PH2D}
N 2280 -510 2300 -510 {}
C {devices/lab_pin.sym} 2280 -510 0 0 {name=l118 sig_type=std_logic lab=decision}
N 2140 -300 2180 -300 {}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l119 sig_type=std_logic lab=decision}
N 2340 -480 2400 -480 {}
N 2400 -480 2400 -450 {}
N 2400 -450 2500 -450 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 -510 0 0 {name=MDPDP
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
T {DACP: 4 NMOS switch gates and 50 fF} 2550 -518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2520 -390 0 0 {name=MDPDN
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
N 2500 -510 2500 -390 {}
N 2540 -480 2540 -420 {}
N 2540 -540 2540 -580 {}
C {devices/lab_pin.sym} 2540 -580 0 0 {name=l120 sig_type=std_logic lab=VDD}
N 2540 -360 2540 -320 {}
C {devices/lab_pin.sym} 2540 -320 0 0 {name=l121 sig_type=std_logic lab=VSS}
N 2540 -450 2620 -450 {}
N 2620 -450 2700 -450 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2720 -510 0 0 {name=MDPCP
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
T {DACPB: 4 PMOS switch gates and 50 fF} 2750 -518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 -390 0 0 {name=MDPCN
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
N 2700 -510 2700 -390 {}
N 2740 -480 2740 -420 {}
N 2740 -540 2740 -580 {}
C {devices/lab_pin.sym} 2740 -580 0 0 {name=l122 sig_type=std_logic lab=VDD}
N 2740 -360 2740 -320 {}
C {devices/lab_pin.sym} 2740 -320 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 2620 -450 2620 -630 {}
N 2620 -630 3100 -630 {}
N 2740 -450 3100 -450 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 30 0 0 {name=MDNPA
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
C {sky130_fd_pr/pfet3_01v8.sym} 2320 30 0 0 {name=MDNPB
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
C {sky130_fd_pr/nfet3_01v8.sym} 2200 150 0 0 {name=MDNNA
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
T {in phase 2 only} 2230 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 240 0 0 {name=MDNNB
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
N 2220 0 2220 -40 {}
C {devices/lab_pin.sym} 2220 -40 0 0 {name=l124 sig_type=std_logic lab=VDD}
N 2340 0 2340 -40 {}
C {devices/lab_pin.sym} 2340 -40 0 0 {name=l125 sig_type=std_logic lab=VDD}
N 2220 60 2340 60 {}
N 2220 60 2220 120 {}
N 2220 180 2220 210 {}
N 2220 270 2220 300 {}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 2160 30 2160 150 {}
N 2160 30 2180 30 {}
N 2160 150 2180 150 {}
N 2120 90 2160 90 {}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l127 sig_type=std_logic lab=PH2D}
N 2280 30 2300 30 {}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l128 sig_type=std_logic lab=decision_b}
N 2140 240 2180 240 {}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l129 sig_type=std_logic lab=decision_b}
N 2340 60 2400 60 {}
N 2400 60 2400 90 {}
N 2400 90 2500 90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 30 0 0 {name=MDNDP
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
T {DACN: 4 NMOS switch gates and 50 fF} 2550 22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2520 150 0 0 {name=MDNDN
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
N 2500 30 2500 150 {}
N 2540 60 2540 120 {}
N 2540 0 2540 -40 {}
C {devices/lab_pin.sym} 2540 -40 0 0 {name=l130 sig_type=std_logic lab=VDD}
N 2540 180 2540 220 {}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 2540 90 2620 90 {}
N 2620 90 2700 90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2720 30 0 0 {name=MDNCP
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
T {DACNB: 4 PMOS switch gates and 50 fF} 2750 22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 150 0 0 {name=MDNCN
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
N 2700 30 2700 150 {}
N 2740 60 2740 120 {}
N 2740 0 2740 -40 {}
C {devices/lab_pin.sym} 2740 -40 0 0 {name=l132 sig_type=std_logic lab=VDD}
N 2740 180 2740 220 {}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l133 sig_type=std_logic lab=VSS}
N 2620 90 2620 -90 {}
N 2620 -90 3100 -90 {}
N 2740 90 3100 90 {}
N 900 600 980 600 {}
C {devices/lab_pin.sym} 900 600 0 0 {name=l134 sig_type=std_logic lab=PH1D}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 540 0 0 {name=MCKP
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
T {clock for the latch} 1030 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 660 0 0 {name=MCKN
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
N 980 540 980 660 {}
N 1020 570 1020 630 {}
N 1020 510 1020 470 {}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l135 sig_type=std_logic lab=VDD}
N 1020 690 1020 730 {}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l136 sig_type=std_logic lab=VSS}
N 1020 600 1100 600 {}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l137 sig_type=std_logic lab=ph1d_b}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 540 0 0 {name=MSTP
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
C {sky130_fd_pr/nfet3_01v8.sym} 1400 660 0 0 {name=MSTN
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
T {passes the decision while PH1D is low} 1230 700 0 0 0.2 0.2 {}
N 1360 540 1380 540 {}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l138 sig_type=std_logic lab=PH1D}
N 1360 660 1380 660 {}
C {devices/lab_pin.sym} 1360 660 0 0 {name=l139 sig_type=std_logic lab=ph1d_b}
N 1420 570 1420 630 {}
N 1300 600 1420 600 {}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l140 sig_type=std_logic lab=decision}
N 1420 510 1460 510 {}
N 1460 510 1460 690 {}
N 1460 690 1420 690 {}
N 1460 600 1620 600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 540 0 0 {name=MSIP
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
C {sky130_fd_pr/nfet3_01v8.sym} 1640 660 0 0 {name=MSIN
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
N 1620 540 1620 660 {}
N 1660 570 1660 630 {}
N 1660 510 1660 470 {}
C {devices/lab_pin.sym} 1660 470 0 0 {name=l141 sig_type=std_logic lab=VDD}
N 1660 690 1660 730 {}
C {devices/lab_pin.sym} 1660 730 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 1660 600 1800 600 {}
N 1800 600 1980 600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 540 0 0 {name=MDOP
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
T {DOUT: 50 fF} 2030 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 660 0 0 {name=MDON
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
N 1980 540 1980 660 {}
N 2020 570 2020 630 {}
N 2020 510 2020 470 {}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l143 sig_type=std_logic lab=VDD}
N 2020 690 2020 730 {}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l144 sig_type=std_logic lab=VSS}
N 2020 600 3100 600 {}
N 1800 600 1800 740 {}
N 1800 740 1500 740 {}
N 1500 740 1500 900 {}
N 1500 900 1540 900 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 840 0 0 {name=MSFP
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
T {weak keeper} 1590 832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 960 0 0 {name=MSFN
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
N 1540 840 1540 960 {}
N 1580 870 1580 930 {}
N 1580 810 1580 770 {}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l145 sig_type=std_logic lab=VDD}
N 1580 990 1580 1030 {}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 840 0 0 {name=MSKP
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
C {sky130_fd_pr/nfet3_01v8.sym} 1400 960 0 0 {name=MSKN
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
T {holds while PH1D is high} 1230 1000 0 0 0.2 0.2 {}
N 1360 840 1380 840 {}
C {devices/lab_pin.sym} 1360 840 0 0 {name=l147 sig_type=std_logic lab=ph1d_b}
N 1360 960 1380 960 {}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l148 sig_type=std_logic lab=PH1D}
N 1420 870 1420 930 {}
N 1420 810 1460 810 {}
N 1460 810 1460 990 {}
N 1460 990 1420 990 {}
N 1580 900 1620 900 {}
N 1620 900 1620 1060 {}
N 1620 1060 1460 1060 {}
N 1460 1060 1460 990 {}
N 1420 900 1340 900 {}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l149 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l150 sig_type=std_logic lab=slave}
