v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=p2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=p3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {sets ron from 0.40 to 0.85 V} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP
W=24
L=0.35
nf=4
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
C {devices/lab_pin.sym} 20 130 0 1 {name=p5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 190 0 1 {name=p6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 160 0 0 {name=p7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 160 0 1 {name=p8 sig_type=std_logic lab=VDD}
T {920 ohm worst near 0.88 V, ss_cold} 60 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p9 lab=A}
C {devices/iopin.sym} -200 -80 0 0 {name=p10 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -200 -40 0 0 {name=p12 lab=ENB}
C {devices/iopin.sym} -200 -20 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p14 lab=VSS}
