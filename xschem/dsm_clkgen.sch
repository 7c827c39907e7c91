v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
N -500 -400 -440 -400 {lab=VDD}
C {devices/lab_pin.sym} -440 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -500 -340 0 0 {name=p2 lab=VSS}
N -500 -340 -440 -340 {lab=VSS}
C {devices/lab_pin.sym} -440 -340 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 0 0 1 {name=p3 lab=CLK}
N -400 0 -60 0 {}
T {PHASE 1 NON-OVERLAP} -120 -260 0 0 0.4 0.4 {}
N -20 -130 3200 -130 {lab=VDD}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 560 130 3200 130 {lab=VSS}
C {devices/lab_pin.sym} 560 130 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=MN1PA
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
T {} 30 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 160 -60 0 0 {name=MN1PB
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
T {ends the phase at once} 190 -68 0 0 0.2 0.2 {}
N 20 -90 20 -130 {lab=VDD}
N 180 -90 180 -130 {lab=VDD}
N 20 -30 180 -30 {}
N 180 -30 260 -30 {}
N 260 -30 260 0 {}
N 260 0 780 0 {}
N 20 -30 20 10 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 40 0 1 {name=RN1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 40 40 60 40 {}
C {devices/lab_pin.sym} 60 40 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {43 kohm sets the gap} 70 50 0 0 0.2 0.2 {}
N 20 70 20 90 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 120 0 0 {name=MN1NA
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
T {} 30 112 0 0 0.2 0.2 {}
N 20 150 20 170 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 200 0 0 {name=MN1NB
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
T {series pull-down, slowed by the resistor} 30 192 0 0 0.2 0.2 {}
N 20 230 20 260 {lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -60 -60 -60 120 {}
N -60 -60 -20 -60 {}
N -60 120 -20 120 {}
N 120 -60 140 -60 {}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l7 sig_type=std_logic lab=PH2DB}
N -100 200 -20 200 {}
C {devices/lab_pin.sym} -100 200 0 0 {name=l8 sig_type=std_logic lab=PH2DB}
N 420 0 420 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 440 60 0 0 {name=MKN1
W=3
L=2.5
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
T {gap load, smaller at a high PMOS threshold} 470 52 0 0 0.2 0.2 {}
N 460 30 460 90 {lab=VDD}
N 460 60 500 60 {lab=VDD}
C {devices/lab_pin.sym} 500 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -60 0 0 {name=MG1P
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
T {weak pull-up} 830 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 60 0 0 {name=MG1N
W=3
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
T {trips near the NMOS threshold on the slow ramp} 830 52 0 0 0.2 0.2 {}
N 780 -60 780 60 {}
N 820 -30 820 30 {}
N 820 -90 820 -130 {lab=VDD}
N 820 90 820 130 {lab=VSS}
N 820 0 1080 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -60 0 0 {name=MA1P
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
T {drives both chains and the delay stage} 1130 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 60 0 0 {name=MA1N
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
T {} 1130 52 0 0 0.2 0.2 {}
N 1080 -60 1080 60 {}
N 1120 -30 1120 30 {}
N 1120 -90 1120 -130 {lab=VDD}
N 1120 90 1120 130 {lab=VSS}
N 1120 0 1240 0 {}
N 1240 0 1280 0 {}
N 1280 0 1380 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -60 0 0 {name=MO1P
W=6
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
T {PH1 line: NMOS switch gates and wire} 1430 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 60 0 0 {name=MO1N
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
T {} 1430 52 0 0 0.2 0.2 {}
N 1380 -60 1380 60 {}
N 1420 -30 1420 30 {}
N 1420 -90 1420 -130 {lab=VDD}
N 1420 90 1420 130 {lab=VSS}
N 1420 0 3300 0 {}
C {devices/opin.sym} 3300 0 0 0 {name=p4 lab=PH1}
N 1340 170 3200 170 {lab=VDD}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 1340 430 3200 430 {lab=VSS}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 1280 0 1280 300 {}
N 1280 300 1380 300 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 240 0 0 {name=MB1P
W=2.52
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
T {P/N ratio of the driver, so the complement} 1430 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 360 0 0 {name=MB1N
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
T {switches at the same level} 1430 352 0 0 0.2 0.2 {}
N 1380 240 1380 360 {}
N 1420 270 1420 330 {}
N 1420 210 1420 170 {lab=VDD}
N 1420 390 1420 430 {lab=VSS}
N 1420 300 1780 300 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 240 0 0 {name=MQ1P
W=9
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
T {PH1B line: PMOS switch gates, about 1 pF} 1830 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 360 0 0 {name=MQ1N
W=3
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
T {} 1830 352 0 0 0.2 0.2 {}
N 1780 240 1780 360 {}
N 1820 270 1820 330 {}
N 1820 210 1820 170 {lab=VDD}
N 1820 390 1820 430 {lab=VSS}
N 1820 300 3300 300 {}
C {devices/opin.sym} 3300 300 0 0 {name=p5 lab=PH1B}
T {PHASE 1 BOTTOM-PLATE DELAY} 300 580 0 0 0.4 0.4 {}
N 1340 470 3200 470 {lab=VDD}
C {devices/lab_pin.sym} 1340 470 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 1340 770 3200 770 {lab=VSS}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 1240 0 1240 600 {}
N 1240 600 1380 600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 540 0 0 {name=MD1P
W=2.5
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
T {starts the delayed phase with its phase} 1430 532 0 0 0.2 0.2 {}
N 1420 510 1420 470 {lab=VDD}
N 1420 570 1420 600 {}
N 1420 600 1420 610 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 640 0 1 {name=RD1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1440 640 1460 640 {}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {13 kohm sets the delay} 1470 650 0 0 0.2 0.2 {}
N 1420 670 1420 690 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 720 0 0 {name=MD1N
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
T {} 1430 712 0 0 0.2 0.2 {}
N 1420 750 1420 770 {lab=VSS}
N 1380 540 1380 720 {}
N 1420 600 1620 600 {}
N 1620 600 1980 600 {}
N 1620 600 1620 660 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 660 0 0 {name=MKD1
W=3
L=2.4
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
T {delay load, as the gap load} 1670 652 0 0 0.2 0.2 {}
N 1660 630 1660 690 {lab=VDD}
N 1660 660 1700 660 {lab=VDD}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 540 0 0 {name=MR1P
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
T {ends the delayed phase} 2030 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 660 0 0 {name=MR1N
W=4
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
T {trips near the NMOS threshold} 2030 652 0 0 0.2 0.2 {}
N 1980 540 1980 660 {}
N 2020 570 2020 630 {}
N 2020 510 2020 470 {lab=VDD}
N 2020 690 2020 770 {lab=VSS}
N 2020 600 2320 600 {}
N 2320 600 2380 600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 540 0 0 {name=MO1DP
W=6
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
T {PH1D line, as PH1} 2430 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 660 0 0 {name=MO1DN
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
T {} 2430 652 0 0 0.2 0.2 {}
N 2380 540 2380 660 {}
N 2420 570 2420 630 {}
N 2420 510 2420 470 {lab=VDD}
N 2420 690 2420 770 {lab=VSS}
N 2420 600 3300 600 {}
C {devices/opin.sym} 3300 600 0 0 {name=p6 lab=PH1D}
N 2340 810 3200 810 {lab=VDD}
C {devices/lab_pin.sym} 2340 810 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 2340 1070 3200 1070 {lab=VSS}
C {devices/lab_pin.sym} 2340 1070 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 2320 600 2320 940 {}
N 2320 940 2380 940 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 880 0 0 {name=MB1DP
W=2.52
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
T {as the undelayed complement} 2430 872 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1000 0 0 {name=MB1DN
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
T {} 2430 992 0 0 0.2 0.2 {}
N 2380 880 2380 1000 {}
N 2420 910 2420 970 {}
N 2420 850 2420 810 {lab=VDD}
N 2420 1030 2420 1070 {lab=VSS}
N 2420 940 2780 940 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 880 0 0 {name=MQ1DP
W=9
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
T {PH1DB line, as PH1B} 2830 872 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1000 0 0 {name=MQ1DN
W=3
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
T {} 2830 992 0 0 0.2 0.2 {}
N 2780 880 2780 1000 {}
N 2820 910 2820 970 {}
N 2820 850 2820 810 {lab=VDD}
N 2820 1030 2820 1070 {lab=VSS}
N 2820 940 3300 940 {}
C {devices/opin.sym} 3300 940 0 0 {name=p7 lab=PH1DB}
C {sky130_fd_pr/pfet3_01v8.sym} -300 1540 0 0 {name=MCIP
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
T {small load on CLK} -270 1532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 1660 0 0 {name=MCIN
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
T {} -270 1652 0 0 0.2 0.2 {}
N -320 1540 -320 1660 {}
N -280 1570 -280 1630 {}
N -280 1510 -280 1470 {lab=VDD}
N -280 1690 -280 1730 {lab=VSS}
N -280 1470 -20 1470 {}
C {devices/lab_pin.sym} -280 1730 0 0 {name=l18 sig_type=std_logic lab=VSS}
N -400 1600 -320 1600 {}
C {devices/lab_pin.sym} -400 1600 0 0 {name=l19 sig_type=std_logic lab=CLK}
N -280 1600 -60 1600 {}
T {PHASE 2 NON-OVERLAP} -120 1340 0 0 0.4 0.4 {}
N -20 1470 3200 1470 {lab=VDD}
C {devices/lab_pin.sym} -20 1470 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 560 1730 3200 1730 {lab=VSS}
C {devices/lab_pin.sym} 560 1730 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1540 0 0 {name=MN2PA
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
T {} 30 1532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 160 1540 0 0 {name=MN2PB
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
T {ends the phase at once} 190 1532 0 0 0.2 0.2 {}
N 20 1510 20 1470 {lab=VDD}
N 180 1510 180 1470 {lab=VDD}
N 20 1570 180 1570 {}
N 180 1570 260 1570 {}
N 260 1570 260 1600 {}
N 260 1600 780 1600 {}
N 20 1570 20 1610 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 1640 0 1 {name=RN2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 40 1640 60 1640 {}
C {devices/lab_pin.sym} 60 1640 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {43 kohm sets the gap} 70 1650 0 0 0.2 0.2 {}
N 20 1670 20 1690 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1720 0 0 {name=MN2NA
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
T {} 30 1712 0 0 0.2 0.2 {}
N 20 1750 20 1770 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1800 0 0 {name=MN2NB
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
T {series pull-down, slowed by the resistor} 30 1792 0 0 0.2 0.2 {}
N 20 1830 20 1860 {lab=VSS}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l23 sig_type=std_logic lab=VSS}
N -60 1540 -60 1720 {}
N -60 1540 -20 1540 {}
N -60 1720 -20 1720 {}
N 120 1540 140 1540 {}
C {devices/lab_pin.sym} 120 1540 0 0 {name=l24 sig_type=std_logic lab=PH1DB}
N -100 1800 -20 1800 {}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l25 sig_type=std_logic lab=PH1DB}
N 420 1600 420 1660 {}
C {sky130_fd_pr/pfet3_01v8.sym} 440 1660 0 0 {name=MKN2
W=3
L=2.5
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
T {gap load, smaller at a high PMOS threshold} 470 1652 0 0 0.2 0.2 {}
N 460 1630 460 1690 {lab=VDD}
N 460 1660 500 1660 {lab=VDD}
C {devices/lab_pin.sym} 500 1660 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1540 0 0 {name=MG2P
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
T {weak pull-up} 830 1532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1660 0 0 {name=MG2N
W=3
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
T {trips near the NMOS threshold on the slow ramp} 830 1652 0 0 0.2 0.2 {}
N 780 1540 780 1660 {}
N 820 1570 820 1630 {}
N 820 1510 820 1470 {lab=VDD}
N 820 1690 820 1730 {lab=VSS}
N 820 1600 1080 1600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 1540 0 0 {name=MA2P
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
T {drives both chains and the delay stage} 1130 1532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1660 0 0 {name=MA2N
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
T {} 1130 1652 0 0 0.2 0.2 {}
N 1080 1540 1080 1660 {}
N 1120 1570 1120 1630 {}
N 1120 1510 1120 1470 {lab=VDD}
N 1120 1690 1120 1730 {lab=VSS}
N 1120 1600 1240 1600 {}
N 1240 1600 1280 1600 {}
N 1280 1600 1380 1600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1540 0 0 {name=MO2P
W=6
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
T {PH2 line: NMOS switch gates and wire} 1430 1532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1660 0 0 {name=MO2N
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
T {} 1430 1652 0 0 0.2 0.2 {}
N 1380 1540 1380 1660 {}
N 1420 1570 1420 1630 {}
N 1420 1510 1420 1470 {lab=VDD}
N 1420 1690 1420 1730 {lab=VSS}
N 1420 1600 3300 1600 {}
C {devices/opin.sym} 3300 1600 0 0 {name=p8 lab=PH2}
N 1340 1770 3200 1770 {lab=VDD}
C {devices/lab_pin.sym} 1340 1770 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1340 2030 3200 2030 {lab=VSS}
C {devices/lab_pin.sym} 1340 2030 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 1280 1600 1280 1900 {}
N 1280 1900 1380 1900 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1840 0 0 {name=MB2P
W=2.52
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
T {P/N ratio of the driver, so the complement} 1430 1832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1960 0 0 {name=MB2N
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
T {switches at the same level} 1430 1952 0 0 0.2 0.2 {}
N 1380 1840 1380 1960 {}
N 1420 1870 1420 1930 {}
N 1420 1810 1420 1770 {lab=VDD}
N 1420 1990 1420 2030 {lab=VSS}
N 1420 1900 1780 1900 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1840 0 0 {name=MQ2P
W=9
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
T {PH2B line: PMOS switch gates, about 1 pF} 1830 1832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1960 0 0 {name=MQ2N
W=3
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
T {} 1830 1952 0 0 0.2 0.2 {}
N 1780 1840 1780 1960 {}
N 1820 1870 1820 1930 {}
N 1820 1810 1820 1770 {lab=VDD}
N 1820 1990 1820 2030 {lab=VSS}
N 1820 1900 3300 1900 {}
C {devices/opin.sym} 3300 1900 0 0 {name=p9 lab=PH2B}
T {PHASE 2 BOTTOM-PLATE DELAY} 300 2180 0 0 0.4 0.4 {}
N 1340 2070 3200 2070 {lab=VDD}
C {devices/lab_pin.sym} 1340 2070 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 1340 2370 3200 2370 {lab=VSS}
C {devices/lab_pin.sym} 1340 2370 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1240 1600 1240 2200 {}
N 1240 2200 1380 2200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 2140 0 0 {name=MD2P
W=2.5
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
T {starts the delayed phase with its phase} 1430 2132 0 0 0.2 0.2 {}
N 1420 2110 1420 2070 {lab=VDD}
N 1420 2170 1420 2200 {}
N 1420 2200 1420 2210 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 2240 0 1 {name=RD2
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1440 2240 1460 2240 {}
C {devices/lab_pin.sym} 1460 2240 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {13 kohm sets the delay} 1470 2250 0 0 0.2 0.2 {}
N 1420 2270 1420 2290 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 2320 0 0 {name=MD2N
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
T {} 1430 2312 0 0 0.2 0.2 {}
N 1420 2350 1420 2370 {lab=VSS}
N 1380 2140 1380 2320 {}
N 1420 2200 1620 2200 {}
N 1620 2200 1980 2200 {}
N 1620 2200 1620 2260 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 2260 0 0 {name=MKD2
W=3
L=2.4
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
T {delay load, as the gap load} 1670 2252 0 0 0.2 0.2 {}
N 1660 2230 1660 2290 {lab=VDD}
N 1660 2260 1700 2260 {lab=VDD}
C {devices/lab_pin.sym} 1700 2260 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 2140 0 0 {name=MR2P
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
T {ends the delayed phase} 2030 2132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2260 0 0 {name=MR2N
W=4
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
T {trips near the NMOS threshold} 2030 2252 0 0 0.2 0.2 {}
N 1980 2140 1980 2260 {}
N 2020 2170 2020 2230 {}
N 2020 2110 2020 2070 {lab=VDD}
N 2020 2290 2020 2370 {lab=VSS}
N 2020 2200 2320 2200 {}
N 2320 2200 2380 2200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 2140 0 0 {name=MO2DP
W=6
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
T {PH2D line, as PH2} 2430 2132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 2260 0 0 {name=MO2DN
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
T {} 2430 2252 0 0 0.2 0.2 {}
N 2380 2140 2380 2260 {}
N 2420 2170 2420 2230 {}
N 2420 2110 2420 2070 {lab=VDD}
N 2420 2290 2420 2370 {lab=VSS}
N 2420 2200 3300 2200 {}
C {devices/opin.sym} 3300 2200 0 0 {name=p10 lab=PH2D}
N 2340 2410 3200 2410 {lab=VDD}
C {devices/lab_pin.sym} 2340 2410 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 2340 2670 3200 2670 {lab=VSS}
C {devices/lab_pin.sym} 2340 2670 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 2320 2200 2320 2540 {}
N 2320 2540 2380 2540 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 2480 0 0 {name=MB2DP
W=2.52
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
T {as the undelayed complement} 2430 2472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 2600 0 0 {name=MB2DN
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
T {} 2430 2592 0 0 0.2 0.2 {}
N 2380 2480 2380 2600 {}
N 2420 2510 2420 2570 {}
N 2420 2450 2420 2410 {lab=VDD}
N 2420 2630 2420 2670 {lab=VSS}
N 2420 2540 2780 2540 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 2480 0 0 {name=MQ2DP
W=9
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
T {PH2DB line, as PH2B} 2830 2472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 2600 0 0 {name=MQ2DN
W=3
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
T {} 2830 2592 0 0 0.2 0.2 {}
N 2780 2480 2780 2600 {}
N 2820 2510 2820 2570 {}
N 2820 2450 2820 2410 {lab=VDD}
N 2820 2630 2820 2670 {lab=VSS}
N 2820 2540 3300 2540 {}
C {devices/opin.sym} 3300 2540 0 0 {name=p11 lab=PH2DB}
