v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=TRIM3}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=VBSH}
T {CONSTANT-GM CORE} -400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MP1
W=8
L=2
nf=2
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
C {devices/lab_pin.sym} -380 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l11 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {core diode, 5 uA} -330 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MP2
W=8
L=2
nf=2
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
C {devices/lab_pin.sym} -80 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches MP1} -30 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MN2
W=8
L=1
nf=4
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
C {devices/lab_pin.sym} -380 -230 0 1 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l18 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l19 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {four tail units, K = 4} -330 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MN1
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
C {devices/lab_pin.sym} -80 -230 0 1 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l23 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one tail unit, sets gm} -30 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -380 -60 0 0 {name=R1
W=1.41
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -380 -90 0 1 {name=l25 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -400 -60 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {5.0 uA tail unit at tt} -330 -70 0 0 0.2 0.2 {}
T {START-UP} -400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 160 0 0 {name=MS1
W=0.42
L=20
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
C {devices/lab_pin.sym} -380 130 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 190 0 1 {name=l29 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -420 160 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 160 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} -330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=MS2
W=2
L=0.5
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
C {devices/lab_pin.sym} -380 270 0 1 {name=l32 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -380 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 300 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -380 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {outruns MS1 once N1 rises} -330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=MS3
W=1
L=0.5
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
C {devices/lab_pin.sym} -80 130 0 1 {name=l36 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -80 190 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 160 0 0 {name=l38 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -80 160 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {pulls PG down while core off} -30 150 0 0 0.2 0.2 {}
T {TAIL MIRROR GATE} 300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP3
W=16
L=2
nf=4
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l42 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {twice MP1, 10 uA} 370 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -260 0 0 {name=R2
W=1.41
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l45 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {with R3, drops MN3 drain} 370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -160 0 0 {name=R3
W=1.41
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l47 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l48 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {same as R1 for tracking} 370 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MN3
W=8
L=1
nf=4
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
C {devices/lab_pin.sym} 320 -70 0 1 {name=l50 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {two tail units of W = 4, 10 uA} 370 -50 0 0 0.2 0.2 {}
T {R2 and R3 hold the MN3 drain near 0.4 V, close to the OTA tail drain,
so the tail copies 5.0 uA without a channel-length error of about 5 %.
Estimated wire load of VBN and VBSH, 0.5 pF each with the OTA gates, is left to the level above.} 300 60 0 0 0.2 0.2 {}
T {SHUNT TRIM DAC} 900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP4
W=16
L=2
nf=4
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l55 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l56 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {twice MP1, DAC reference} 970 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN4
W=34
L=8
nf=34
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l58 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l60 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {34 cells, long L for matching} 970 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MP5
W=4
L=2
nf=2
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
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l63 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l64 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {two shunt units} 1370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MN5
W=17
L=8
nf=17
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
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l66 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l68 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {base of 17 cells} 1370 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MW0
W=1
L=0.15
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l70 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l71 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l72 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {drain-side switch, no degeneration} 1670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MD0
W=1
L=8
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
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l74 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l76 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {1 cell} 1670 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MW1
W=1
L=0.15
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l78 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l79 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l80 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {drain-side switch, no degeneration} 1970 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MD1
W=2
L=8
nf=2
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
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l82 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l84 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {2 cells} 1970 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MW2
W=1
L=0.15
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
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l86 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l87 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l88 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {drain-side switch, no degeneration} 2270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MD2
W=4
L=8
nf=4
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
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l90 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l92 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {4 cells} 2270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=MW3
W=1
L=0.15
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
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l94 sig_type=std_logic lab=VBSH}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l95 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l96 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {drain-side switch, no degeneration} 2570 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MD3
W=8
L=8
nf=8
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
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l98 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l100 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {8 cells} 2570 -210 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} -400 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1700 0 0 {name=cdsh1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 1670 0 1 {name=ld1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 1730 0 1 {name=ld2 sig_type=std_logic lab=VBSH}
T {1 pF of 2: holds VBSH within a few mV when a diode node swings to VDD and couples through the shunt gates} -440 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1700 0 0 {name=cdsh2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1670 0 1 {name=ld3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 1730 0 1 {name=ld4 sig_type=std_logic lab=VBSH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1700 0 0 {name=cdbn1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1670 0 1 {name=ld5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 1730 0 1 {name=ld6 sig_type=std_logic lab=VSS}
T {1 pF of 2: holds the tail bias when the pair sources jump in a step} 160 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1700 0 0 {name=cdbn2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 1 {name=ld7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 500 1730 0 1 {name=ld8 sig_type=std_logic lab=VSS}
