v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: PWM comparator, LVT pair in weak inversion} -160 -300 0 0 0.4 0.4 {}
T {bias: 2 uA from ICMP folded to an nfet reference} -100 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPB
L=2
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2/2: diode for the 2 uA ICMP share, long L for mirror accuracy} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPM
L=2
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 260 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 440 290 0 1 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2/2: copies 2 uA into the nfet reference} 460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNB
L=2
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 260 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 290 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1/2: nfet reference diode, 2 uA} 880 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNT
L=2
W=10
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {10/2: one-device tail, 20 uA; 0.12 V saturation voltage leaves the pair room at 0.62 V input} 1300 300 0 0 0.15 0.15 {}
T {input stage} -100 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MN1
L=0.5
W=20
nf=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 520 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20/0.5 LVT: 0.25 uA/sq keeps the pair in weak inversion, gm 0.3 mS for 20 ns at 0.19 mV/ns} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 520 0 0 {name=MN2
L=0.5
W=20
nf=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 490 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 400 520 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 550 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 520 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MN1; 10 um2 each keeps the TRI load near 0.1 pF} 460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MP1
L=0.5
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 490 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 520 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 550 0 1 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 520 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {4/0.5 LVT: mirror load, 10 uA; the low threshold keeps n1 near 0.7 V at ss_cold, so the pair stays saturated up to 1.30 V input} 880 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=MP2
L=0.5
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l31 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {4/0.5 LVT: as MP1} 1300 560 0 0 0.15 0.15 {}
T {gain stage and output inverter} -100 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MP3
L=0.5
W=8
nf=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 810 0 1 {name=l35 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 20 780 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {8/0.5 LVT: twice MP2 and of its type, so 20 uA balances MN4 at zero input} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MN4
L=2
W=10
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 750 0 1 {name=l37 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 810 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 780 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {10/2: 20 uA sink, equal to the tail} 460 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MP5
L=0.15
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 750 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 780 0 0 {name=l42 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 860 810 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {2/0.15: drives the driver's NAND and NOR inputs, about 15 fF} 880 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MN5
L=0.15
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l46 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1/0.15} 1300 820 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -180 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -300 -150 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -300 -120 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -300 -90 0 0 {name=p_IBIAS lab=IBIAS}
