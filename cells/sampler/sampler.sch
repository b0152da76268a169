v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: threshold inverter on a bridge node} -160 -260 0 0 0.4 0.4 {}
T {P LVT 1.8/0.5: trip within 0.1 V of VDD/2 at all four corners, where a standard pfet sat 0.16 V low at ss_cold} 100 -150 0 0 0.2 0.2 {}
T {N 1.5/0.5: about 15 fF on the bridge node with the pfet, L as the pfet's to hold the ratio over corners} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -100 0 0 {name=MP
L=0.5
W=1.8
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MN
L=0.5
W=1.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 70 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 40 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 80 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -180 -110 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -170 -80 0 0 {name=p4 lab=OUT}
