v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=PH1D}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=PH2D}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=DOUT}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=DACP}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=DACPB}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=DACN}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=DACNB}
T {REGENERATIVE STAGE} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRP1
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {reset, small load on output} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MCP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 30 0 1 {name=l17 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 240 0 0 0 {name=l18 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 280 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {regeneration, matched pair} 200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MCP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 30 0 1 {name=l21 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l22 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 540 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {regeneration, matched pair} 460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MRP2
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 1 {name=l25 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 800 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {reset, small load on output} 720 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MCN1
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
C {devices/lab_pin.sym} 280 130 0 1 {name=l28 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 280 190 0 1 {name=l29 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 280 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {regeneration, matched pair} 200 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MCN2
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
C {devices/lab_pin.sym} 540 130 0 1 {name=l32 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l33 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 500 160 0 0 {name=l34 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 540 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {regeneration, matched pair} 460 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MRP3
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l37 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} -20 320 0 0 {name=l38 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 20 320 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {resets the pair drain} -60 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MRP4
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 800 290 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 350 0 1 {name=l41 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 760 320 0 0 {name=l42 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 800 320 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {resets the pair drain} 720 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MIN1
W=4
L=0.3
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
C {devices/lab_pin.sym} 280 450 0 1 {name=l44 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 280 510 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 480 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 280 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {long enough for low offset} 200 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MIN2
W=4
L=0.3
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
C {devices/lab_pin.sym} 540 450 0 1 {name=l48 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 540 510 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 480 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 540 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {long enough for low offset} 460 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 390 640 0 0 {name=MTAIL
W=2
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
C {devices/lab_pin.sym} 410 610 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 410 670 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 640 0 0 {name=l54 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 410 640 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {fast evaluation, no static current} 330 685 0 0 0.15 0.15 {}
T {SR LATCH} -100 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLAPA
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l57 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {holds through reset} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MLAPB
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 280 970 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l61 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l62 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MLANA
W=0.84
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
C {devices/lab_pin.sym} 20 1130 0 1 {name=l64 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l65 sig_type=std_logic lab=la_s}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l66 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {series pair, symmetric load} -60 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1160 0 0 {name=MLANB
W=0.84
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
C {devices/lab_pin.sym} 280 1130 0 1 {name=l68 sig_type=std_logic lab=la_s}
C {devices/lab_pin.sym} 280 1190 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l70 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 280 1160 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MLBPA
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 620 970 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l73 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l74 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {holds through reset} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1000 0 0 {name=MLBPB
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 880 970 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l77 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l78 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MLBNA
W=0.84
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
C {devices/lab_pin.sym} 620 1130 0 1 {name=l80 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l81 sig_type=std_logic lab=lb_s}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l82 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {series pair, symmetric load} 540 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1160 0 0 {name=MLBNB
W=0.84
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
C {devices/lab_pin.sym} 880 1130 0 1 {name=l84 sig_type=std_logic lab=lb_s}
C {devices/lab_pin.sym} 880 1190 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1160 0 0 {name=l86 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 880 1160 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {DACP SELECT} -100 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=MDACPGPA
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 1490 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l89 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l90 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {gated by PH2D} -60 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1520 0 0 {name=MDACPGPB
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 280 1490 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1550 0 1 {name=l93 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l94 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 280 1520 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MDACPGNA
W=0.84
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
C {devices/lab_pin.sym} 20 1650 0 1 {name=l96 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l97 sig_type=std_logic lab=dacpg_s}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l98 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {gated by PH2D} -60 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1680 0 0 {name=MDACPGNB
W=0.84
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
C {devices/lab_pin.sym} 280 1650 0 1 {name=l100 sig_type=std_logic lab=dacpg_s}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l102 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 280 1680 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1520 0 0 {name=MDACPTP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 620 1490 0 1 {name=l104 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l105 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 580 1520 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {stands in for one inverter} 540 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1680 0 0 {name=MDACPTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l108 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l109 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 580 1680 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {stands in for one inverter} 540 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1520 0 0 {name=MDACPDP
W=2
L=0.15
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
C {devices/lab_pin.sym} 960 1490 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1550 0 1 {name=l113 sig_type=std_logic lab=DACP}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l114 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 960 1520 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {4 EN and 50 fF} 880 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1680 0 0 {name=MDACPDN
W=0.84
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
C {devices/lab_pin.sym} 960 1650 0 1 {name=l116 sig_type=std_logic lab=DACP}
C {devices/lab_pin.sym} 960 1710 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l118 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 960 1680 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {4 EN and 50 fF} 880 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1520 0 0 {name=MDACPC1P
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1300 1490 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 1550 0 1 {name=l121 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1260 1520 0 0 {name=l122 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 1300 1520 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {first stage, complement} 1220 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1680 0 0 {name=MDACPC1N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l124 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1300 1710 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l126 sig_type=std_logic lab=dacp_sel}
C {devices/lab_pin.sym} 1300 1680 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {first stage, complement} 1220 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1520 0 0 {name=MDACPC2P
W=4
L=0.15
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
C {devices/lab_pin.sym} 1640 1490 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 1550 0 1 {name=l129 sig_type=std_logic lab=DACPB}
C {devices/lab_pin.sym} 1600 1520 0 0 {name=l130 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1640 1520 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {4 ENB and 50 fF} 1560 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1680 0 0 {name=MDACPC2N
W=1.5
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
C {devices/lab_pin.sym} 1640 1650 0 1 {name=l132 sig_type=std_logic lab=DACPB}
C {devices/lab_pin.sym} 1640 1710 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 1680 0 0 {name=l134 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1640 1680 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {4 ENB and 50 fF} 1560 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1520 0 0 {name=MDACPXAP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1980 1490 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1550 0 1 {name=l137 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1940 1520 0 0 {name=l138 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 1980 1520 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {weak, aligns complements} 1900 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1680 0 0 {name=MDACPXAN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 1650 0 1 {name=l140 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 1980 1710 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l142 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 1980 1680 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {weak, aligns complements} 1900 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1520 0 0 {name=MDACPXBP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 2320 1490 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 1550 0 1 {name=l145 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 2280 1520 0 0 {name=l146 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 2320 1520 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {weak, aligns complements} 2240 1565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1680 0 0 {name=MDACPXBN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1650 0 1 {name=l148 sig_type=std_logic lab=dacp_c0}
C {devices/lab_pin.sym} 2320 1710 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1680 0 0 {name=l150 sig_type=std_logic lab=dacp_t1}
C {devices/lab_pin.sym} 2320 1680 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {weak, aligns complements} 2240 1725 0 0 0.15 0.15 {}
T {DACN SELECT} -100 1920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MDACNGPA
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 2010 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l153 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l154 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {gated by PH2D} -60 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2040 0 0 {name=MDACNGPB
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 280 2010 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2070 0 1 {name=l157 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 240 2040 0 0 {name=l158 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 280 2040 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDACNGNA
W=0.84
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
C {devices/lab_pin.sym} 20 2170 0 1 {name=l160 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l161 sig_type=std_logic lab=dacng_s}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l162 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {gated by PH2D} -60 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2200 0 0 {name=MDACNGNB
W=0.84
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
C {devices/lab_pin.sym} 280 2170 0 1 {name=l164 sig_type=std_logic lab=dacng_s}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l166 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2040 0 0 {name=MDACNTP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 620 2010 0 1 {name=l168 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l169 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 580 2040 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2040 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {stands in for one inverter} 540 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MDACNTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l172 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l173 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {stands in for one inverter} 540 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2040 0 0 {name=MDACNDP
W=2
L=0.15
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
C {devices/lab_pin.sym} 960 2010 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 2070 0 1 {name=l177 sig_type=std_logic lab=DACN}
C {devices/lab_pin.sym} 920 2040 0 0 {name=l178 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 960 2040 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {4 EN and 50 fF} 880 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2200 0 0 {name=MDACNDN
W=0.84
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
C {devices/lab_pin.sym} 960 2170 0 1 {name=l180 sig_type=std_logic lab=DACN}
C {devices/lab_pin.sym} 960 2230 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l182 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 960 2200 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {4 EN and 50 fF} 880 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2040 0 0 {name=MDACNC1P
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1300 2010 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 2070 0 1 {name=l185 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1260 2040 0 0 {name=l186 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 1300 2040 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {first stage, complement} 1220 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2200 0 0 {name=MDACNC1N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 2170 0 1 {name=l188 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1300 2230 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l190 sig_type=std_logic lab=dacn_sel}
C {devices/lab_pin.sym} 1300 2200 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {first stage, complement} 1220 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 2040 0 0 {name=MDACNC2P
W=4
L=0.15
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
C {devices/lab_pin.sym} 1640 2010 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 2070 0 1 {name=l193 sig_type=std_logic lab=DACNB}
C {devices/lab_pin.sym} 1600 2040 0 0 {name=l194 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1640 2040 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {4 ENB and 50 fF} 1560 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2200 0 0 {name=MDACNC2N
W=1.5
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
C {devices/lab_pin.sym} 1640 2170 0 1 {name=l196 sig_type=std_logic lab=DACNB}
C {devices/lab_pin.sym} 1640 2230 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 2200 0 0 {name=l198 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1640 2200 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {4 ENB and 50 fF} 1560 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2040 0 0 {name=MDACNXAP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1980 2010 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 2070 0 1 {name=l201 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1940 2040 0 0 {name=l202 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 1980 2040 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {weak, aligns complements} 1900 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2200 0 0 {name=MDACNXAN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 2170 0 1 {name=l204 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 1980 2230 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 2200 0 0 {name=l206 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 1980 2200 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {weak, aligns complements} 1900 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2040 0 0 {name=MDACNXBP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 2320 2010 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 2070 0 1 {name=l209 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 2280 2040 0 0 {name=l210 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 2320 2040 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {weak, aligns complements} 2240 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2200 0 0 {name=MDACNXBN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 2170 0 1 {name=l212 sig_type=std_logic lab=dacn_c0}
C {devices/lab_pin.sym} 2320 2230 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l214 sig_type=std_logic lab=dacn_t1}
C {devices/lab_pin.sym} 2320 2200 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {weak, aligns complements} 2240 2245 0 0 0.15 0.15 {}
T {OUTPUT FLIP-FLOP} -100 2440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MCK1P
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 2530 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l217 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l218 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {one small load on PH1D} -60 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MCK1N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l220 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l222 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {one small load on PH1D} -60 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2560 0 0 {name=MCK2P
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 360 2530 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 2590 0 1 {name=l225 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 320 2560 0 0 {name=l226 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 360 2560 0 1 {name=l227 sig_type=std_logic lab=VDD}
T {local clock} 280 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2720 0 0 {name=MCK2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 2690 0 1 {name=l228 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 360 2750 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2720 0 0 {name=l230 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 360 2720 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {local clock} 280 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2560 0 0 {name=MMTP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2530 0 1 {name=l232 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 700 2590 0 1 {name=l233 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 660 2560 0 0 {name=l234 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 700 2560 0 1 {name=l235 sig_type=std_logic lab=VDD}
T {open while PH1D high} 620 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2720 0 0 {name=MMTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2690 0 1 {name=l236 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 700 2750 0 1 {name=l237 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 660 2720 0 0 {name=l238 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 700 2720 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {open while PH1D high} 620 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2560 0 0 {name=MMIP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1040 2530 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 2590 0 1 {name=l241 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1000 2560 0 0 {name=l242 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1040 2560 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {minimum} 960 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2720 0 0 {name=MMIN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 2690 0 1 {name=l244 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1040 2750 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 2720 0 0 {name=l246 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1040 2720 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {minimum} 960 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2560 0 0 {name=MMFP
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 1380 2530 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2590 0 1 {name=l249 sig_type=std_logic lab=master_f}
C {devices/lab_pin.sym} 1340 2560 0 0 {name=l250 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1380 2560 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {keeper} 1300 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2720 0 0 {name=MMFN
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 1380 2690 0 1 {name=l252 sig_type=std_logic lab=master_f}
C {devices/lab_pin.sym} 1380 2750 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 2720 0 0 {name=l254 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1380 2720 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {keeper} 1300 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2560 0 0 {name=MMKP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2530 0 1 {name=l256 sig_type=std_logic lab=master_f}
C {devices/lab_pin.sym} 1720 2590 0 1 {name=l257 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1680 2560 0 0 {name=l258 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1720 2560 0 1 {name=l259 sig_type=std_logic lab=VDD}
T {closes the keeper loop} 1640 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2720 0 0 {name=MMKN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2690 0 1 {name=l260 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1720 2750 0 1 {name=l261 sig_type=std_logic lab=master_f}
C {devices/lab_pin.sym} 1680 2720 0 0 {name=l262 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 1720 2720 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {closes the keeper loop} 1640 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 2560 0 0 {name=MSTP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 2530 0 1 {name=l264 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2060 2590 0 1 {name=l265 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2020 2560 0 0 {name=l266 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 2060 2560 0 1 {name=l267 sig_type=std_logic lab=VDD}
T {open while PH1D low} 1980 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2720 0 0 {name=MSTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 2690 0 1 {name=l268 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2060 2750 0 1 {name=l269 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2020 2720 0 0 {name=l270 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 2060 2720 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {open while PH1D low} 1980 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 2560 0 0 {name=MSIP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 2400 2530 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2590 0 1 {name=l273 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2360 2560 0 0 {name=l274 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2400 2560 0 1 {name=l275 sig_type=std_logic lab=VDD}
T {minimum} 2320 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2720 0 0 {name=MSIN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 2690 0 1 {name=l276 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2400 2750 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 2720 0 0 {name=l278 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2400 2720 0 1 {name=l279 sig_type=std_logic lab=VSS}
T {minimum} 2320 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2560 0 0 {name=MSFP
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 2740 2530 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 2590 0 1 {name=l281 sig_type=std_logic lab=slave_f}
C {devices/lab_pin.sym} 2700 2560 0 0 {name=l282 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2740 2560 0 1 {name=l283 sig_type=std_logic lab=VDD}
T {keeper} 2660 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2720 0 0 {name=MSFN
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 2740 2690 0 1 {name=l284 sig_type=std_logic lab=slave_f}
C {devices/lab_pin.sym} 2740 2750 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 2720 0 0 {name=l286 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2740 2720 0 1 {name=l287 sig_type=std_logic lab=VSS}
T {keeper} 2660 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 2560 0 0 {name=MSKP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 2530 0 1 {name=l288 sig_type=std_logic lab=slave_f}
C {devices/lab_pin.sym} 3080 2590 0 1 {name=l289 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3040 2560 0 0 {name=l290 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 3080 2560 0 1 {name=l291 sig_type=std_logic lab=VDD}
T {closes the keeper loop} 3000 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 2720 0 0 {name=MSKN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 2690 0 1 {name=l292 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3080 2750 0 1 {name=l293 sig_type=std_logic lab=slave_f}
C {devices/lab_pin.sym} 3040 2720 0 0 {name=l294 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 3080 2720 0 1 {name=l295 sig_type=std_logic lab=VSS}
T {closes the keeper loop} 3000 2765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2560 0 0 {name=MDOP
W=1.68
L=0.15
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
C {devices/lab_pin.sym} 3420 2530 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 2590 0 1 {name=l297 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 3380 2560 0 0 {name=l298 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3420 2560 0 1 {name=l299 sig_type=std_logic lab=VDD}
T {drives 50 fF} 3340 2605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2720 0 0 {name=MDON
W=0.84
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
C {devices/lab_pin.sym} 3420 2690 0 1 {name=l300 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 3420 2750 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 2720 0 0 {name=l302 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3420 2720 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {drives 50 fF} 3340 2765 0 0 0.15 0.15 {}
