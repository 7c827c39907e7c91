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
T {REGENERATION BUFFERS} 880 -820 0 0 0.4 0.4 {}
T {SR LATCH} 1500 -820 0 0 0.4 0.4 {}
T {DACP SELECT} 2360 -820 0 0 0.4 0.4 {}
T {DACN SELECT} 2360 180 0 0 0.4 0.4 {}
T {OUTPUT FLIP-FLOP} -700 1150 0 0 0.4 0.4 {}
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

N 900 -570 960 -570 {lab=regen_p}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l13 sig_type=std_logic lab=regen_p}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -630 0 0 {name=MBP1P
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
T {equal input load} 1030 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -510 0 0 {name=MBP1N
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
T {same load on both nodes
whatever the latch holds} 1030 -475 0 0 0.2 0.2 {}
N 1020 -700 1020 -660 {lab=VDD}
N 1020 -480 1020 -460 {lab=VSS}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 1020 -600 1020 -540 {lab=regen_p_inv}
N 960 -630 980 -630 {lab=regen_p}
N 960 -510 980 -510 {lab=regen_p}
N 960 -630 960 -510 {lab=regen_p}
N 1020 -570 1200 -570 {lab=regen_p_inv}
C {devices/lab_wire.sym} 1190 -570 0 0 {name=l15 sig_type=std_logic lab=regen_p_inv}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -630 0 0 {name=MBP2P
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
T {drives the latch} 1270 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -510 0 0 {name=MBP2N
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
T {drives the latch} 1270 -475 0 0 0.2 0.2 {}
N 1260 -700 1260 -660 {lab=VDD}
N 1260 -480 1260 -460 {lab=VSS}
C {devices/lab_pin.sym} 1260 -460 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 1260 -600 1260 -540 {lab=regen_p_buf}
N 1200 -630 1220 -630 {lab=regen_p_inv}
N 1200 -510 1220 -510 {lab=regen_p_inv}
N 1200 -630 1200 -510 {lab=regen_p_inv}
N 1260 -570 1500 -570 {lab=regen_p_buf}
C {devices/lab_wire.sym} 1440 -570 0 0 {name=l17 sig_type=std_logic lab=regen_p_buf}

N 900 70 960 70 {lab=regen_n}
C {devices/lab_pin.sym} 900 70 0 0 {name=l18 sig_type=std_logic lab=regen_n}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 10 0 0 {name=MBN1P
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
T {equal input load} 1030 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 130 0 0 {name=MBN1N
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
T {same load on both nodes
whatever the latch holds} 1030 165 0 0 0.2 0.2 {}
N 1020 -20 1020 -40 {lab=VDD}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1020 160 1020 200 {lab=VSS}
N 1020 40 1020 100 {lab=regen_n_inv}
N 960 10 980 10 {lab=regen_n}
N 960 130 980 130 {lab=regen_n}
N 960 10 960 130 {lab=regen_n}
N 1020 70 1200 70 {lab=regen_n_inv}
C {devices/lab_wire.sym} 1190 70 0 0 {name=l20 sig_type=std_logic lab=regen_n_inv}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 10 0 0 {name=MBN2P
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
T {drives the latch} 1270 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 130 0 0 {name=MBN2N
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
T {drives the latch} 1270 165 0 0 0.2 0.2 {}
N 1260 -20 1260 -40 {lab=VDD}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 1260 160 1260 200 {lab=VSS}
N 1260 40 1260 100 {lab=regen_n_buf}
N 1200 10 1220 10 {lab=regen_n_inv}
N 1200 130 1220 130 {lab=regen_n_inv}
N 1200 10 1200 130 {lab=regen_n_inv}
N 1260 70 1500 70 {lab=regen_n_buf}
C {devices/lab_wire.sym} 1440 70 0 0 {name=l22 sig_type=std_logic lab=regen_n_buf}

C {sky130_fd_pr/pfet3_01v8.sym} 1560 -650 0 0 {name=MLAPA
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
T {holds through reset} 1590 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 -650 0 1 {name=MLAPB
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
T {same as MLAPA} 1710 -612 0 0 0.2 0.2 {}
N 1580 -700 1580 -680 {lab=VDD}
N 1820 -700 1820 -680 {lab=VDD}
N 1580 -620 1580 -590 {lab=decision}
N 1820 -620 1820 -590 {lab=decision}
N 1580 -590 1820 -590 {lab=decision}
N 1700 -590 1700 -560 {lab=decision}
N 1500 -650 1500 -530 {lab=regen_p_buf}
N 1500 -650 1540 -650 {lab=regen_p_buf}
N 1500 -530 1660 -530 {lab=regen_p_buf}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 -530 0 0 {name=MLANA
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
T {series pair, symmetric load} 1710 -490 0 0 0.2 0.2 {}
N 1700 -500 1700 -440 {lab=la_s}
C {devices/lab_wire.sym} 1700 -465 0 0 {name=l23 sig_type=std_logic lab=la_s}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 -410 0 1 {name=MLANB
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
T {series pair, symmetric load} 1760 -450 0 0 0.2 0.2 {}
N 1700 -380 1700 -360 {lab=VSS}
C {devices/lab_pin.sym} 1700 -360 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 1860 -650 1900 -650 {lab=decision_b}
N 1900 -650 1900 -330 {lab=decision_b}
N 1900 -410 1740 -410 {lab=decision_b}
N 1820 -590 2040 -590 {lab=decision}
C {devices/lab_pin.sym} 2040 -590 0 1 {name=l25 sig_type=std_logic lab=decision}

C {sky130_fd_pr/pfet3_01v8.sym} 1560 -90 0 0 {name=MLBPA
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
T {holds through reset} 1590 -52 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 -90 0 1 {name=MLBPB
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
T {same as MLBPA} 1710 -52 0 0 0.2 0.2 {}
N 1580 -120 1580 -140 {lab=VDD}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 1820 -120 1820 -140 {lab=VDD}
C {devices/lab_pin.sym} 1820 -140 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1580 -60 1580 -30 {lab=decision_b}
N 1820 -60 1820 -30 {lab=decision_b}
N 1580 -30 1820 -30 {lab=decision_b}
N 1700 -30 1700 0 {lab=decision_b}
N 1500 -90 1500 70 {lab=regen_n_buf}
N 1500 -90 1540 -90 {lab=regen_n_buf}
N 1500 30 1660 30 {lab=regen_n_buf}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 30 0 0 {name=MLBNA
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
T {series pair, symmetric load} 1710 70 0 0 0.2 0.2 {}
N 1700 60 1700 120 {lab=lb_s}
C {devices/lab_wire.sym} 1700 95 0 0 {name=l28 sig_type=std_logic lab=lb_s}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 150 0 1 {name=MLBNB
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
T {series pair, symmetric load} 1760 110 0 0 0.2 0.2 {}
N 1700 180 1700 200 {lab=VSS}
N 1860 -90 1900 -90 {lab=decision}
N 1900 -250 1900 150 {lab=decision}
N 1900 150 1740 150 {lab=decision}
N 1820 -30 2040 -30 {lab=decision_b}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l29 sig_type=std_logic lab=decision_b}
N 1960 -590 1960 -250 {lab=decision}
N 1960 -250 1900 -250 {lab=decision}
N 2000 -30 2000 -330 {lab=decision_b}
N 2000 -330 1900 -330 {lab=decision_b}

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

N -700 1270 2160 1270 {lab=VDD}
C {devices/lab_pin.sym} -700 1270 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 800 1830 1560 1830 {lab=VSS}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l70 sig_type=std_logic lab=VSS}

N -720 1400 -640 1400 {lab=PH1D}
C {devices/lab_pin.sym} -720 1400 0 0 {name=l71 sig_type=std_logic lab=PH1D}
C {sky130_fd_pr/pfet3_01v8.sym} -600 1340 0 0 {name=MCK1P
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
T {one small load on PH1D} -570 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -600 1460 0 0 {name=MCK1N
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
T {one small load on PH1D} -570 1495 0 0 0.2 0.2 {}
N -580 1270 -580 1310 {lab=VDD}
N -580 1490 -580 1510 {lab=VSS}
C {devices/lab_pin.sym} -580 1510 0 0 {name=l72 sig_type=std_logic lab=VSS}
N -580 1370 -580 1430 {lab=clock_b}
N -640 1340 -620 1340 {lab=PH1D}
N -640 1460 -620 1460 {lab=PH1D}
N -640 1340 -640 1460 {lab=PH1D}
N -580 1400 -400 1400 {lab=clock_b}
C {devices/lab_wire.sym} -430 1400 0 0 {name=l73 sig_type=std_logic lab=clock_b}
C {sky130_fd_pr/pfet3_01v8.sym} -360 1340 0 0 {name=MCK2P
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
T {local clock} -330 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -360 1460 0 0 {name=MCK2N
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
T {local clock} -330 1495 0 0 0.2 0.2 {}
N -340 1270 -340 1310 {lab=VDD}
N -340 1490 -340 1510 {lab=VSS}
C {devices/lab_pin.sym} -340 1510 0 0 {name=l74 sig_type=std_logic lab=VSS}
N -340 1370 -340 1430 {lab=clock}
N -400 1340 -380 1340 {lab=clock_b}
N -400 1460 -380 1460 {lab=clock_b}
N -400 1340 -400 1460 {lab=clock_b}
N -340 1400 -240 1400 {lab=clock}
C {devices/lab_pin.sym} -240 1400 0 1 {name=l75 sig_type=std_logic lab=clock}

N 20 1400 100 1400 {lab=decision}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l76 sig_type=std_logic lab=decision}
C {sky130_fd_pr/pfet3_01v8.sym} 200 1340 0 0 {name=MMTP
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
T {conducts while PH1D high} 230 1372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1340 0 0 {name=l77 sig_type=std_logic lab=clock_b}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1460 0 0 {name=MMTN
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
T {conducts while
PH1D high} 230 1495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l78 sig_type=std_logic lab=clock}
N 220 1370 220 1430 {lab=master}
N 220 1310 220 1290 {lab=decision}
N 220 1290 100 1290 {lab=decision}
N 100 1290 100 1510 {lab=decision}
N 100 1510 220 1510 {lab=decision}
N 220 1510 220 1490 {lab=decision}
N 220 1400 680 1400 {lab=master}
C {devices/lab_wire.sym} 600 1400 0 0 {name=l79 sig_type=std_logic lab=master}

C {sky130_fd_pr/pfet3_01v8.sym} 500 1640 0 1 {name=MMKP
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
T {closes the
keeper loop} 610 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1640 0 1 {name=l80 sig_type=std_logic lab=clock}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1760 0 1 {name=MMKN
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
T {closes the
keeper loop} 610 1765 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1760 0 1 {name=l81 sig_type=std_logic lab=clock_b}
N 480 1670 480 1730 {lab=master}
N 480 1610 480 1590 {lab=master_f}
N 480 1590 600 1590 {lab=master_f}
N 600 1590 600 1810 {lab=master_f}
N 600 1810 480 1810 {lab=master_f}
N 480 1810 480 1790 {lab=master_f}
N 480 1700 340 1700 {lab=master}
N 340 1700 340 1400 {lab=master}

C {sky130_fd_pr/pfet3_01v8.sym} 720 1340 0 0 {name=MMIP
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
T {minimum} 750 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 720 1460 0 0 {name=MMIN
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
T {minimum} 750 1495 0 0 0.2 0.2 {}
N 740 1270 740 1310 {lab=VDD}
N 740 1490 740 1510 {lab=VSS}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 740 1370 740 1430 {lab=master_b}
N 680 1340 700 1340 {lab=master}
N 680 1460 700 1460 {lab=master}
N 680 1340 680 1460 {lab=master}
N 740 1400 1000 1400 {lab=master_b}
C {devices/lab_wire.sym} 960 1400 0 0 {name=l83 sig_type=std_logic lab=master_b}

C {sky130_fd_pr/pfet3_01v8.sym} 840 1640 0 1 {name=MMFP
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
T {weak keeper} 890 1672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 840 1760 0 1 {name=MMFN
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
T {weak keeper} 890 1795 0 0 0.2 0.2 {}
N 820 1610 820 1590 {lab=VDD}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 820 1790 820 1830 {lab=VSS}
N 820 1670 820 1730 {lab=master_f}
N 880 1400 880 1760 {lab=master_b}
N 860 1640 880 1640 {lab=master_b}
N 860 1760 880 1760 {lab=master_b}
N 820 1700 600 1700 {lab=master_f}
C {devices/lab_wire.sym} 720 1700 0 0 {name=l85 sig_type=std_logic lab=master_f}

C {sky130_fd_pr/pfet3_01v8.sym} 1100 1340 0 0 {name=MSTP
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
T {conducts while PH1D low} 1130 1372 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l86 sig_type=std_logic lab=clock}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1460 0 0 {name=MSTN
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
T {conducts while
PH1D low} 1130 1495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l87 sig_type=std_logic lab=clock_b}
N 1120 1370 1120 1430 {lab=slave}
N 1120 1310 1120 1290 {lab=master_b}
N 1120 1290 1000 1290 {lab=master_b}
N 1000 1290 1000 1510 {lab=master_b}
N 1000 1510 1120 1510 {lab=master_b}
N 1120 1510 1120 1490 {lab=master_b}
N 1120 1400 2100 1400 {lab=slave}
C {devices/lab_wire.sym} 1600 1400 0 0 {name=l88 sig_type=std_logic lab=slave}

C {sky130_fd_pr/pfet3_01v8.sym} 1300 1640 0 0 {name=MSIP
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
T {minimum} 1330 1672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1760 0 0 {name=MSIN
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
T {minimum} 1330 1795 0 0 0.2 0.2 {}
N 1320 1610 1320 1590 {lab=VDD}
C {devices/lab_pin.sym} 1320 1590 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 1320 1790 1320 1830 {lab=VSS}
N 1320 1670 1320 1730 {lab=slave_b}
N 1260 1400 1260 1760 {lab=slave}
N 1260 1640 1280 1640 {lab=slave}
N 1260 1760 1280 1760 {lab=slave}
N 1320 1700 1500 1700 {lab=slave_b}
C {devices/lab_wire.sym} 1460 1700 0 0 {name=l90 sig_type=std_logic lab=slave_b}

C {sky130_fd_pr/pfet3_01v8.sym} 1540 1640 0 0 {name=MSFP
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
T {weak keeper} 1570 1672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 1760 0 0 {name=MSFN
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
T {weak keeper} 1570 1795 0 0 0.2 0.2 {}
N 1560 1610 1560 1590 {lab=VDD}
C {devices/lab_pin.sym} 1560 1590 0 0 {name=l91 sig_type=std_logic lab=VDD}
N 1560 1790 1560 1830 {lab=VSS}
N 1560 1670 1560 1730 {lab=slave_f}
N 1500 1640 1520 1640 {lab=slave_b}
N 1500 1760 1520 1760 {lab=slave_b}
N 1500 1640 1500 1760 {lab=slave_b}
N 1560 1700 1700 1700 {lab=slave_f}
C {devices/lab_wire.sym} 1660 1700 0 0 {name=l92 sig_type=std_logic lab=slave_f}

C {sky130_fd_pr/pfet3_01v8.sym} 1800 1640 0 0 {name=MSKP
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
T {closes the keeper loop} 1830 1672 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 1640 0 0 {name=l93 sig_type=std_logic lab=clock_b}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1760 0 0 {name=MSKN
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
T {closes the keeper loop} 1830 1795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l94 sig_type=std_logic lab=clock}
N 1820 1670 1820 1730 {lab=slave}
N 1820 1610 1820 1590 {lab=slave_f}
N 1820 1590 1700 1590 {lab=slave_f}
N 1700 1590 1700 1810 {lab=slave_f}
N 1700 1810 1820 1810 {lab=slave_f}
N 1820 1810 1820 1790 {lab=slave_f}
N 1820 1700 2000 1700 {lab=slave}
N 2000 1700 2000 1400 {lab=slave}

C {sky130_fd_pr/pfet3_01v8.sym} 2140 1340 0 0 {name=MDOP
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
T {drives 50 fF} 2170 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1460 0 0 {name=MDON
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
T {drives 50 fF} 2170 1495 0 0 0.2 0.2 {}
N 2160 1270 2160 1310 {lab=VDD}
N 2160 1490 2160 1510 {lab=VSS}
C {devices/lab_pin.sym} 2160 1510 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2160 1370 2160 1430 {lab=DOUT}
N 2100 1340 2120 1340 {lab=slave}
N 2100 1460 2120 1460 {lab=slave}
N 2100 1340 2100 1460 {lab=slave}
N 2160 1400 3840 1400 {lab=DOUT}
