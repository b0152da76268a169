v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: supply decoupling with a damped branch} -160 -300 0 0 0.4 0.4 {}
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
T {3200/8 in 100 um fingers: 200 pF carries the edge charge of the bridge and gate drive} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MDP
L=8
W=9600
nf=96
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=pdamp}
C {devices/lab_pin.sym} 400 260 0 0 {name=l6 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 440 290 0 1 {name=l7 sig_type=std_logic lab=pdamp}
C {devices/lab_pin.sym} 440 260 0 1 {name=l8 sig_type=std_logic lab=PVSS}
T {3x MCP: damping branch; the MOS channel adds no series resistance in the model, so the 2 nH pin loop rang for 100 ns} 460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=RDP
W=200
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 230 0 1 {name=l9 sig_type=std_logic lab=pdamp}
C {devices/lab_pin.sym} 840 290 0 1 {name=l10 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 820 260 0 0 {name=l11 sig_type=std_logic lab=PVSS}
T {2.9 ohm, about the 3.2 ohm loop impedance: ringing gone within 10 ns} 880 300 0 0 0.15 0.15 {}
T {VDD to VSS} -100 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCV
L=8
W=860
nf=10
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {860/8: 50 pF on the analog rail, which carries no bridge current} 40 560 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p_PVDD lab=PVDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p_PVSS lab=PVSS}
