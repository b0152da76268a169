v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: supply decoupling with channel damping} -160 -300 0 0 0.4 0.4 {}
T {PVDD to PVSS} -100 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MCP
L=8
W=3200
nf=32
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=PVSS}
T {3200/8 in 100 um fingers: 200 pF for under 50 mV droop on a bridge edge; the 8 um channel adds about 1 ohm, which damps the 2 nH pin loop} 40 300 0 0 0.15 0.15 {}
T {VDD to VSS} -100 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCV
L=8
W=860
nf=10
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {860/8: 50 pF on the analog rail, channel about 4 ohm against a 6 ohm pin loop impedance} 40 560 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p_PVDD lab=PVDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p_PVSS lab=PVSS}
