v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_servo: bridge common mode against VCM, integrated onto CTR} -200 -760 0 0 0.4 0.4 {}
T {sense, pole near 30 kHz} 0 -720 0 0 0.3 0.3 {}
T {OTA output common mode} 1500 -720 0 0 0.3 0.3 {}
T {one Rc unit a side, 333 kohm: AVG at 167 kohm keeps the servo's gain above its crossover near that of CINT on VSS (estimate, not run)} 1580 -690 0 0 0.15 0.15 {}
T {3 Rc units a side, 1 Mohm each} 80 -630 0 0 0.15 0.15 {}
T {73 x 73: 10.7 pF on 0.5 Mohm, pole 30 kHz} 1280 -630 0 0 0.15 0.15 {}
T {bias} 0 -480 0 0 0.3 0.3 {}
T {4 x 2/2: takes the 2 uA of ISRV} 100 -390 0 0 0.15 0.15 {}
T {two units: 1 uA for the nfet tails} 400 -390 0 0 0.15 0.15 {}
T {Gm, output divided by 12} 1000 -480 0 0 0.3 0.3 {}
T {0.8/8: 200 nA tail, one device, so its mismatch adds no offset} 1250 150 0 0 0.15 0.15 {}
T {4 Rc units a leg: gm 12 x 42 nS and a 0.3 V linear range for the 0.1 V ripple} 1100 -70 0 0 0.15 0.15 {}
T {LVT 48/8 in 8 um fingers: 0.28 mV sigma each for the 0.1% offset budget, weak inversion, tail keeps 0.24 V at the ripple trough at ss_cold} 1100 -230 0 0 0.15 0.15 {}
T {12 fingers of 14/20 for the 0.1% offset budget, the largest that keeps the 68 deg servo margin at ss_hot} 1100 -390 0 0 0.15 0.15 {}
T {A: one finger, 1/12 of a side. B: four fingers, 1/3. Cascodes in 4/8 fingers at one current density, so A and B copies see one drain voltage} 1700 -490 0 0 0.15 0.15 {}
T {B: 4 to 1 in 14/20 fingers at 33 nA, so PF stays a fast node; wide-swing cascode on NB} 2000 -110 0 0 0.15 0.15 {}
T {100 x 100: 20 pF, unity gain near 2 kHz with 42 nS and VDD/Vpp = 6. Returned to AVG, so CTR starts at the OTA's output common mode and INT holds only what follows the OTA} 2280 -310 0 0 0.15 0.15 {}
T {buffer: carries the Rcen current so that INT sees none} 0 -60 0 0 0.3 0.3 {}
T {LVT 4/2: 0.5 uA each, tail at 0.24 V at 1.62 V ss_cold} 100 50 0 0 0.15 0.15 {}
T {LVT pfet 4/8 loads: UD sits near CTR, so the follower's systematic offset is +0.2 mV at ss_cold and -1.2 mV at ss_hot (2/2 standard pfets gave 4.0 and 2.2 mV)} 100 -30 0 0 0.15 0.15 {}
T {1 uA tail} 250 210 0 0 0.15 0.15 {}
T {1 pF keeps the follower's phase margin and soaks the Rcen triangle current} 680 90 0 0 0.15 0.15 {}
C {devices/iopin.sym} -240 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -620 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -240 -590 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -240 -560 0 0 {name=p5 lab=VCM}
C {devices/opin.sym} -240 -530 0 0 {name=p6 lab=CTR}
C {devices/iopin.sym} -240 -500 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -240 -470 0 0 {name=p8 lab=VOP}
C {devices/ipin.sym} -240 -440 0 0 {name=p9 lab=VON}
C {sky130_fd_pr/res_high_po.sym} 40 -620 0 0 {name=RSP1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -650 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l2 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -620 0 0 {name=RSP2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -650 0 1 {name=l4 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 200 -590 0 1 {name=l5 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -620 0 0 {name=RSP3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -650 0 1 {name=l7 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 360 -590 0 1 {name=l8 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 340 -620 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -620 0 0 {name=RSN1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -650 0 1 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 600 -590 0 1 {name=l11 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -620 0 0 {name=RSN2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -650 0 1 {name=l13 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 760 -590 0 1 {name=l14 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 -620 0 0 {name=RSN3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l16 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -620 0 0 {name=CS model=cap_mim_m3_1 W=73 L=73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -650 0 1 {name=l19 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1240 -590 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -380 0 0 {name=MB0
L=2
W=8
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -350 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -410 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -380 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -380 0 0 {name=MB2
L=2
W=4
nf=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 -220 0 0 {name=MB3
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l29 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l31 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1190 160 0 0 {name=MT
L=8
W=0.8
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1210 130 0 1 {name=l33 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1210 190 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 160 0 0 {name=l35 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1210 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 -60 0 0 {name=RLA1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l37 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l38 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 -60 0 0 {name=RLA2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l40 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l41 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -60 0 0 {name=RLA3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l43 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l44 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -60 0 0 {name=RLA4
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -90 0 1 {name=l46 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l47 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 30 0 0 {name=RLB1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l49 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l50 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 30 0 0 {name=RLB2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l52 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l53 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 30 0 0 {name=RLB3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l55 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l56 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 30 0 0 {name=RLB4
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l58 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l59 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -220 0 0 {name=MGA
L=8
W=48
nf=6
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l61 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l62 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l63 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -220 0 0 {name=MGB
L=8
W=48
nf=6
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l65 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1360 -190 0 1 {name=l66 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l67 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -380 0 0 {name=MDA
L=20
W=168
nf=12
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -350 0 1 {name=l69 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l71 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 -380 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -380 0 0 {name=MDB
L=20
W=168
nf=12
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l73 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l75 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -480 0 0 {name=MOA2
L=20
W=14
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -450 0 1 {name=l77 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1660 -510 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l79 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1660 -480 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -380 0 0 {name=MOA1
L=8
W=4
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l81 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 1660 -410 0 1 {name=l82 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -480 0 0 {name=MOB2
L=20
W=56
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -450 0 1 {name=l85 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1960 -510 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l87 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1960 -480 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -380 0 0 {name=MOB1
L=8
W=16
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -350 0 1 {name=l89 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1960 -410 0 1 {name=l90 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1920 -380 0 0 {name=l91 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1960 -380 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -220 0 0 {name=MNF1
L=8
W=16
nf=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -250 0 1 {name=l93 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1960 -190 0 1 {name=l94 sig_type=std_logic lab=NFS}
C {devices/lab_pin.sym} 1920 -220 0 0 {name=l95 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -100 0 0 {name=MNF2
L=20
W=56
nf=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l97 sig_type=std_logic lab=NFS}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l99 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -220 0 0 {name=MNO1
L=8
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l101 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 1660 -190 0 1 {name=l102 sig_type=std_logic lab=NOS}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l103 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1660 -220 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 0 {name=MNO2
L=20
W=14
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -130 0 1 {name=l105 sig_type=std_logic lab=NOS}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l107 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -300 0 0 {name=CINT model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -330 0 1 {name=l109 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 2240 -270 0 1 {name=l110 sig_type=std_logic lab=AVG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 60 0 0 {name=MU1
L=2
W=4
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 30 0 1 {name=l111 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 60 90 0 1 {name=l112 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 20 60 0 0 {name=l113 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 60 60 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 60 0 0 {name=MU2
L=2
W=4
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 360 30 0 1 {name=l115 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 360 90 0 1 {name=l116 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 320 60 0 0 {name=l117 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 360 60 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -100 0 0 {name=MU3
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l119 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l121 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -100 0 0 {name=MU4
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l123 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l125 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 190 220 0 0 {name=MU5
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 210 190 0 1 {name=l127 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 210 250 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 220 0 0 {name=l129 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 210 220 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=CCTR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l131 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 640 130 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -620 0 0 {name=RAP1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -650 0 1 {name=l300 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 1500 -590 0 1 {name=l301 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -620 0 0 {name=RAN1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -650 0 1 {name=l318 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 2500 -590 0 1 {name=l319 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 2480 -620 0 0 {name=l320 sig_type=std_logic lab=VSS}
