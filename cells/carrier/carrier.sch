v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {carrier: triangle of VDD/(4 Rc) into Ccar, Vpp = VDD/6} -200 -760 0 0 0.4 0.4 {}
T {bias} 0 -720 0 0 0.3 0.3 {}
T {4 x 2/2: takes the 2 uA of ICAR} 100 -610 0 0 0.15 0.15 {}
T {one unit: 0.5 uA tail} 400 -610 0 0 0.15 0.15 {}
T {two units: 1 uA second stage} 700 -610 0 0 0.15 0.15 {}
T {divider, VDD/4 tap} 1000 -720 0 0 0.3 0.3 {}
T {four Rc units: 1.35 uA, VREF = VDD/4 by ratio} 1080 -630 0 0 0.15 0.15 {}
T {V-to-I amplifier} 0 -440 0 0 0.3 0.3 {}
T {LVT 4/2: weak inversion, source 0.9 V at VREF 0.405 V leaves 0.7 V for the tail at 1.62 V} 100 -350 0 0 0.15 0.15 {}
T {2/4: 0.25 uA} 400 -190 0 0 0.15 0.15 {}
T {4 x ML1 at 4 x its current, so A1 balances with no systematic offset} 700 -190 0 0 0.15 0.15 {}
T {Rz 36 kohm, about 1/gm of M3, cancels the right-half-plane zero} 680 -410 0 0 0.15 0.15 {}
T {Cc 22 x 22: 1 pF, unity gain 0.52 MHz and 84 deg at tt} 680 -310 0 0 0.15 0.15 {}
T {LVT follower keeps A2 below 1 V at ss_cold} 1000 -310 0 0 0.15 0.15 {}
T {Rc 0.35/342: 333 kohm, 1.35 uA at 1.8 V, Rc Ctotal = 0.75/fsw} 1000 -170 0 0 0.15 0.15 {}
T {RF 10 kohm: the loop-gain testbench opens the V-to-I loop here} 800 -70 0 0 0.15 0.15 {}
T {source and sink copies} 1300 -720 0 0 0.3 0.3 {}
T {LVT 4/8: 32 um2 and low gm/Id for source-sink match} 1400 -610 0 0 0.15 0.15 {}
T {2/8: 16 um2 sink mirror} 2000 -210 0 0 0.15 0.15 {}
T {switches: each current goes to TRI or to a rail, never stops} 1300 -40 0 0 0.3 0.3 {}
T {CLK low: source charges TRI} 1700 70 0 0 0.15 0.15 {}
T {CLK high: sink discharges TRI} 1700 250 0 0 0.15 0.15 {}
T {Ccar and Rcen} 0 80 0 0 0.3 0.3 {}
T {47 x 47: 4.45 pF, so the 0.4 pF of comparator inputs is 9% of the 4.9 pF total} 80 190 0 0 0.15 0.15 {}
T {Rcen = 6 Rc units: droop Rc/(3 Rcen) = 5.6%} 380 190 0 0 0.15 0.15 {}
C {devices/iopin.sym} -240 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -620 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -240 -590 0 0 {name=p4 lab=TRI}
C {devices/ipin.sym} -240 -560 0 0 {name=p5 lab=CTR}
C {devices/iopin.sym} -240 -530 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=MB0
L=2
W=8
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -570 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -600 0 0 {name=MB1
L=2
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 360 -630 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MB2
L=2
W=4
nf=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -570 0 1 {name=l9 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1040 -620 0 0 {name=RD1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -650 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -590 0 1 {name=l14 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -520 0 0 {name=RD2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -550 0 1 {name=l16 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1040 -490 0 1 {name=l17 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -420 0 0 {name=RD3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -450 0 1 {name=l19 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l20 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -320 0 0 {name=RD4
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -350 0 1 {name=l22 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1040 -290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -340 0 0 {name=MI1
L=2
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -310 0 1 {name=l25 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l27 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -340 0 0 {name=MI2
L=2
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l31 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 -180 0 0 {name=ML1
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l33 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l35 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -180 0 0 {name=ML2
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l37 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l39 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 0 {name=M3
L=4
W=8
nf=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l41 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l43 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -400 0 0 {name=RZ
W=0.35
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l45 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l46 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l48 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l49 sig_type=std_logic lab=A1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -300 0 0 {name=MF
L=1
W=4
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l50 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l52 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -160 0 0 {name=RC
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -190 0 1 {name=l54 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -60 0 0 {name=RF
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -90 0 1 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l58 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -600 0 0 {name=MPD
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l60 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l62 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -600 0 0 {name=MPS
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -570 0 1 {name=l64 sig_type=std_logic lab=PS1}
C {devices/lab_pin.sym} 1660 -630 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l66 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1660 -600 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -600 0 0 {name=MPK
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -570 0 1 {name=l68 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1960 -630 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l70 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -200 0 0 {name=MNK
L=8
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l72 sig_type=std_logic lab=NK1}
C {devices/lab_pin.sym} 1960 -170 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l74 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -200 0 0 {name=MNS
L=8
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l76 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 2260 -170 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l78 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 80 0 0 {name=MSP
L=0.15
W=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 110 0 1 {name=l80 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l81 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 80 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 80 0 0 {name=MSPD
L=0.15
W=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 110 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 50 0 1 {name=l85 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l86 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1960 80 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MSN
L=0.15
W=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l88 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l89 sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l90 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 260 0 0 {name=MSND
L=0.15
W=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 290 0 1 {name=l93 sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l94 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1960 260 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 80 0 0 {name=MIP
L=0.15
W=1
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l96 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 80 0 0 {name=l98 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2260 80 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=MIN
L=0.15
W=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l100 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l102 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 200 0 0 {name=CCAR model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 170 0 1 {name=l104 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 40 230 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 340 200 0 0 {name=RCEN1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 170 0 1 {name=l106 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 340 230 0 1 {name=l107 sig_type=std_logic lab=CEN1}
C {devices/lab_pin.sym} 320 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RCEN2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l109 sig_type=std_logic lab=CEN1}
C {devices/lab_pin.sym} 500 230 0 1 {name=l110 sig_type=std_logic lab=CEN2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=RCEN3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 170 0 1 {name=l112 sig_type=std_logic lab=CEN2}
C {devices/lab_pin.sym} 660 230 0 1 {name=l113 sig_type=std_logic lab=CEN3}
C {devices/lab_pin.sym} 640 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 200 0 0 {name=RCEN4
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l115 sig_type=std_logic lab=CEN3}
C {devices/lab_pin.sym} 820 230 0 1 {name=l116 sig_type=std_logic lab=CEN4}
C {devices/lab_pin.sym} 800 200 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RCEN5
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l118 sig_type=std_logic lab=CEN4}
C {devices/lab_pin.sym} 980 230 0 1 {name=l119 sig_type=std_logic lab=CEN5}
C {devices/lab_pin.sym} 960 200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 200 0 0 {name=RCEN6
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l121 sig_type=std_logic lab=CEN5}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l122 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -470 0 0 {name=MPDC
L=2
W=8
nf=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l201 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1360 -500 0 1 {name=l202 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l203 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -470 0 0 {name=MPSC
L=2
W=8
nf=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -440 0 1 {name=l205 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1660 -500 0 1 {name=l206 sig_type=std_logic lab=PS1}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l207 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1660 -470 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -470 0 0 {name=MPKC
L=2
W=8
nf=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -440 0 1 {name=l209 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1960 -500 0 1 {name=l210 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1920 -470 0 0 {name=l211 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1960 -470 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2100 -420 0 0 {name=RBN
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l213 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l214 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -330 0 0 {name=MNKC
L=2
W=4
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -360 0 1 {name=l216 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 1960 -300 0 1 {name=l217 sig_type=std_logic lab=NK1}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l218 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1960 -330 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -330 0 0 {name=MNSC
L=2
W=4
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -360 0 1 {name=l220 sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l221 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l222 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2260 -330 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -600 0 0 {name=RB1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -630 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -570 0 1 {name=l225 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -600 0 0 {name=RB2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -630 0 1 {name=l227 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 2600 -570 0 1 {name=l228 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 -600 0 0 {name=RB3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l230 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l231 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -600 0 0 {name=RB4
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l233 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l234 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 -600 0 0 {name=RB5
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l236 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 2900 -570 0 1 {name=l237 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -430 0 0 {name=MPCB
L=2
W=2
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -400 0 1 {name=l239 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2560 -460 0 1 {name=l240 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=l241 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2560 -430 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -270 0 0 {name=MLB
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l243 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2560 -240 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l245 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2560 -270 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {cascodes LVT 8/2 in 2 um fingers: all three copies see one drain voltage, for the 1 mV centre budget} 1300 -690 0 0 0.15 0.15 {}
T {Rbn 0.35/200: NK1 near 0.3 V, 0.1 V over Vdsat of MNK at ss_hot} 2130 -440 0 0 0.15 0.15 {}
T {4/2 in MNK-width fingers: the sink copy drain sits at NK1} 2270 -350 0 0 0.15 0.15 {}
T {P cascode bias} 2460 -720 0 0 0.3 0.3 {}
T {Rb = 5 Rc units: copies 0.31 V (ss_cold) to 0.56 V (ff_hot) below VDD, over their Vdsat} 2460 -660 0 0 0.15 0.15 {}
T {LVT 2/2: one cascode finger at 0.8 x their current density} 2600 -440 0 0 0.15 0.15 {}
T {2/4 copy of ML1: 0.25 uA from IBIAS, independent of the copies it biases} 2600 -280 0 0 0.15 0.15 {}
T {all four 0.5/0.15: equal sizes balance the charge that the source and sink switches inject} 1300 0 0 0 0.15 0.15 {}
