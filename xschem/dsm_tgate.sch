v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 460 80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 -260 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 200 0 1 {name=p6 lab=VSS}
N -200 -260 -140 -260 {lab=VDD}
C {devices/lab_pin.sym} -140 -260 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -200 200 -140 200 {lab=VSS}
C {devices/lab_pin.sym} -140 200 0 1 {name=l2 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 0 0 0 {name=MN
W=10
L=0.15
nf=2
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
T {sets ron from 0.40 to 0.85 V} -200 30 0 0 0.2 0.2 {}
N -200 0 -20 0 {lab=EN}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 260 0 0 1 {name=MP
W=24
L=0.35
nf=4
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
T {920 ohm worst near 0.88 V, ss_cold} 340 20 0 0 0.2 0.2 {}
N -200 -160 320 -160 {lab=ENB}
N 320 -160 320 0 {lab=ENB}
N 280 0 320 0 {lab=ENB}

N -200 -80 20 -80 {lab=A}
N 20 -80 240 -80 {lab=A}
N 20 -80 20 -30 {lab=A}
N 240 -80 240 -30 {lab=A}
N 20 30 20 80 {lab=B}
N 240 30 240 80 {lab=B}
N 20 80 240 80 {lab=B}
N 240 80 460 80 {lab=B}
