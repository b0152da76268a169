v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge: one half of the H-bridge} -160 -300 0 0 0.4 0.4 {}
T {output half-bridge} -100 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP
L=0.15
W=8000
nf=1600
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=PVDD}
T {8000/0.15 in 5 um fingers: 0.41 ohm at tt, 0.52 ohm ss_hot for 0.59 mW conduction loss at 25 mA} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MN
L=0.15
W=2500
nf=500
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 260 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 290 0 1 {name=l7 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 440 260 0 1 {name=l8 sig_type=std_logic lab=PVSS}
T {2500/0.15 in 5 um fingers: 0.30 ohm at tt, 0.43 ohm ss_hot; 3x narrower than the pfet for equal loss} 460 300 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p_PVDD lab=PVDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p_PVSS lab=PVSS}
C {devices/ipin.sym} -300 -180 0 0 {name=p_GP lab=GP}
C {devices/ipin.sym} -300 -150 0 0 {name=p_GN lab=GN}
C {devices/opin.sym} -300 -120 0 0 {name=p_OUT lab=OUT}
