v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 2540 -330 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} 2860 -330 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} 3180 -330 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} 3500 -330 0 0 {name=p6 lab=TRIM3}
C {devices/opin.sym} 1900 -430 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} 4300 -400 0 0 {name=p8 lab=VBSH}
T {CONSTANT-GM CORE} -40 -720 0 0 0.4 0.4 {}
T {START-UP} 480 -720 0 0 0.4 0.4 {}
T {TAIL MIRROR GATE} 1140 -720 0 0 0.4 0.4 {}
T {SHUNT TRIM DAC} 2040 -720 0 0 0.4 0.4 {}
N -200 -600 4100 -600 {lab=VDD}
N -200 0 3640 0 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 100 -500 0 1 {name=MP1
W=8
L=2
nf=2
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
T {core diode, 6.7 uA} -40 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -500 0 0 {name=MP2
W=8
L=2
nf=2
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
T {matches MP1} 330 -455 0 0 0.2 0.2 {}
N 80 -600 80 -530 {lab=VDD}
N 320 -600 320 -530 {lab=VDD}
N 120 -500 280 -500 {lab=PG}
N 80 -470 80 -230 {lab=PG}
N 80 -440 200 -440 {lab=PG}
N 200 -440 200 -500 {lab=PG}
C {devices/lab_wire.sym} 80 -360 0 0 {name=l1 sig_type=std_logic lab=PG}
N 320 -470 320 -230 {lab=N1}
N 320 -260 240 -260 {lab=N1}
N 240 -260 240 -200 {lab=N1}
C {devices/lab_wire.sym} 320 -400 0 0 {name=l2 sig_type=std_logic lab=N1}

C {sky130_fd_pr/nfet3_01v8.sym} 100 -200 0 1 {name=MN2
W=8
L=1
nf=4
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
T {four tail units, K = 4} -60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -200 0 0 {name=MN1
W=2
L=1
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
T {one tail unit, sets gm} 330 -155 0 0 0.2 0.2 {}
N 120 -200 280 -200 {lab=N1}
N 320 -170 320 0 {lab=VSS}
N 80 -170 80 -130 {lab=NS}
C {devices/lab_wire.sym} 80 -150 0 0 {name=l3 sig_type=std_logic lab=NS}

C {sky130_fd_pr/res_high_po.sym} 80 -100 0 0 {name=R1
W=1.41
L=49.8
model=res_high_po
spiceprefix=X
mult=1}
T {6.7 uA tail unit at tt, for OTA 1's settling at the slow corners} 100 -60 0 0 0.2 0.2 {}
N 80 -70 80 0 {lab=VSS}
N 60 -100 60 0 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 540 -500 0 0 {name=MS1
W=0.42
L=20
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
T {weak pull-up, under 1 uA} 570 -455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 560 -600 560 -530 {lab=VDD}
N 560 -470 560 -230 {lab=ST}
C {devices/lab_wire.sym} 560 -400 0 0 {name=l5 sig_type=std_logic lab=ST}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -200 0 0 {name=MS2
W=2
L=0.5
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
T {outruns MS1 once N1 rises} 570 -155 0 0 0.2 0.2 {}
N 320 -300 480 -300 {lab=N1}
N 480 -300 480 -200 {lab=N1}
N 480 -200 520 -200 {lab=N1}
N 560 -170 560 0 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 740 -200 0 0 {name=MS3
W=1
L=0.5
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
T {pulls PG down while core off} 770 -155 0 0 0.2 0.2 {}
N 560 -350 680 -350 {lab=ST}
N 680 -350 680 -200 {lab=ST}
N 680 -200 720 -200 {lab=ST}
N 760 -230 760 -300 {lab=PG}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l6 sig_type=std_logic lab=PG}
N 760 -170 760 0 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 1200 -500 0 0 {name=MP3
W=16
L=2
nf=4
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
T {twice MP1, 13.4 uA} 1230 -462 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l7 sig_type=std_logic lab=PG}
N 1220 -600 1220 -530 {lab=VDD}
N 1220 -470 1220 -410 {lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 1220 -380 0 0 {name=R2
W=1.41
L=49.8
model=res_high_po
spiceprefix=X
mult=1}
T {with R3, drops MN3 drain} 1340 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -380 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 1220 -350 1220 -310 {lab=RB}
C {devices/lab_wire.sym} 1220 -330 0 0 {name=l9 sig_type=std_logic lab=RB}
C {sky130_fd_pr/res_high_po.sym} 1220 -280 0 0 {name=R3
W=1.41
L=49.8
model=res_high_po
spiceprefix=X
mult=1}
T {same as R1 for tracking} 1340 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 1220 -250 1220 -180 {lab=NB}
C {devices/lab_wire.sym} 1220 -215 0 0 {name=l11 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -150 0 1 {name=MN3
W=8
L=1
nf=4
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
T {two tail units of W = 4, 13.4 uA} 1270 -110 0 0 0.2 0.2 {}
N 1220 -120 1220 0 {lab=VSS}
N 1220 -430 1500 -430 {lab=VBN}
N 1500 -430 1500 -150 {lab=VBN}
N 1500 -150 1260 -150 {lab=VBN}
T {R2 and R3 hold the MN3 drain near 0.4 V, close to the OTA tail drain,
so the tail copies 6.7 uA without a channel-length error of about 5 %.
Estimated wire load of VBN and VBSH, 0.5 pF each with the OTA gates, is left to the level above.} 1100 60 0 0 0.2 0.2 {}

N 1500 -430 1900 -430 {lab=VBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -370 0 0 {name=cdbn1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF of 2, holds the tail bias
when the pair sources jump in a step} 1610 -300 0 0 0.2 0.2 {}
N 1600 -430 1600 -400 {lab=VBN}
N 1600 -340 1600 0 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -370 0 0 {name=cdbn2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF of 2} 1810 -300 0 0 0.2 0.2 {}
N 1800 -430 1800 -400 {lab=VBN}
N 1800 -340 1800 0 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 2100 -500 0 0 {name=MP4
W=16
L=2
nf=4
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
T {twice MP1, DAC reference} 2130 -462 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l12 sig_type=std_logic lab=PG}
N 2120 -600 2120 -530 {lab=VDD}
N 2120 -470 2120 -230 {lab=DR}
C {devices/lab_wire.sym} 2120 -330 0 0 {name=l13 sig_type=std_logic lab=DR}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 -200 0 1 {name=MN4
W=34
L=8
nf=34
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
T {34 cells,
long L for matching} 2000 -160 0 0 0.2 0.2 {}
N 2120 -170 2120 0 {lab=VSS}
N 2120 -260 2240 -260 {lab=DR}
N 2240 -260 2240 -200 {lab=DR}
N 2160 -200 2320 -200 {lab=DR}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 -200 0 0 {name=MN5
W=17
L=8
nf=17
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
T {base of 17 cells} 2370 -155 0 0 0.2 0.2 {}
N 2360 -170 2360 0 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 -500 0 0 {name=MP5
W=4
L=2
nf=2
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
T {two shunt units} 2370 -462 0 0 0.2 0.2 {}
N 2360 -600 2360 -530 {lab=VDD}
N 2360 -470 2360 -230 {lab=VBSH}
N 2360 -440 2280 -440 {lab=VBSH}
N 2280 -440 2280 -500 {lab=VBSH}
N 2280 -500 2320 -500 {lab=VBSH}
N 2360 -400 4300 -400 {lab=VBSH}

C {sky130_fd_pr/nfet3_01v8.sym} 2660 -330 0 0 {name=MW0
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
T {drain-side switch,
no degeneration} 2690 -292 0 0 0.2 0.2 {}
N 2540 -330 2640 -330 {lab=TRIM0}
N 2680 -400 2680 -360 {lab=VBSH}
N 2680 -300 2680 -230 {lab=D0}
C {devices/lab_wire.sym} 2680 -265 0 0 {name=l14 sig_type=std_logic lab=D0}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 -200 0 0 {name=MD0
W=1
L=8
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
T {1 cell} 2690 -155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l15 sig_type=std_logic lab=DR}
N 2680 -170 2680 0 {lab=VSS}

C {sky130_fd_pr/nfet3_01v8.sym} 2980 -330 0 0 {name=MW1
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
T {drain-side switch,
no degeneration} 3010 -292 0 0 0.2 0.2 {}
N 2860 -330 2960 -330 {lab=TRIM1}
N 3000 -400 3000 -360 {lab=VBSH}
N 3000 -300 3000 -230 {lab=D1}
C {devices/lab_wire.sym} 3000 -265 0 0 {name=l16 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet3_01v8.sym} 2980 -200 0 0 {name=MD1
W=2
L=8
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
T {2 cells} 3010 -155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -200 0 0 {name=l17 sig_type=std_logic lab=DR}
N 3000 -170 3000 0 {lab=VSS}

C {sky130_fd_pr/nfet3_01v8.sym} 3300 -330 0 0 {name=MW2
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
T {drain-side switch,
no degeneration} 3330 -292 0 0 0.2 0.2 {}
N 3180 -330 3280 -330 {lab=TRIM2}
N 3320 -400 3320 -360 {lab=VBSH}
N 3320 -300 3320 -230 {lab=D2}
C {devices/lab_wire.sym} 3320 -265 0 0 {name=l18 sig_type=std_logic lab=D2}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 -200 0 0 {name=MD2
W=4
L=8
nf=4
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
T {4 cells} 3330 -155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l19 sig_type=std_logic lab=DR}
N 3320 -170 3320 0 {lab=VSS}

C {sky130_fd_pr/nfet3_01v8.sym} 3620 -330 0 0 {name=MW3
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
T {drain-side switch,
no degeneration} 3650 -292 0 0 0.2 0.2 {}
N 3500 -330 3600 -330 {lab=TRIM3}
N 3640 -400 3640 -360 {lab=VBSH}
N 3640 -300 3640 -230 {lab=D3}
C {devices/lab_wire.sym} 3640 -265 0 0 {name=l20 sig_type=std_logic lab=D3}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 -200 0 0 {name=MD3
W=8
L=8
nf=8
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
T {8 cells} 3650 -155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3600 -200 0 0 {name=l21 sig_type=std_logic lab=DR}
N 3640 -170 3640 0 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -470 0 0 {name=cdsh1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF of 2, holds VBSH within a few mV
when a diode node swings to VDD
and couples through the shunt gates} 3780 -370 0 0 0.2 0.2 {}
N 3900 -600 3900 -500 {lab=VDD}
N 3900 -440 3900 -400 {lab=VBSH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -470 0 0 {name=cdsh2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF of 2} 4110 -370 0 0 0.2 0.2 {}
N 4100 -600 4100 -500 {lab=VDD}
N 4100 -440 4100 -400 {lab=VBSH}
