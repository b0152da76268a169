v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: break-before-make gate driver of one bridge half} -160 -300 0 0 0.4 0.4 {}
T {break-before-make logic on VDD} -100 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPA1
L=0.15
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NAND: 2/0.15 pair drives the 9 um first taper stage in about 50 ps} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPA2
L=0.15
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 260 0 0 {name=l6 sig_type=std_logic lab=gn_off}
C {devices/lab_pin.sym} 440 290 0 1 {name=l7 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 440 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {NAND: as MPA1} 460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNA1
L=0.15
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 820 260 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 860 290 0 1 {name=l11 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 860 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NAND series stack: 2/0.15 each, about equal pull-down and pull-up} 880 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNA2
L=0.15
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l14 sig_type=std_logic lab=gn_off}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NAND series stack: as MNA1} 1300 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MPO1
L=0.15
W=4
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l19 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {NOR series stack: 4/0.15 each for equal edges into the 3 um first stage} 1720 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPO2
L=0.15
W=4
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l21 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 520 0 0 {name=l22 sig_type=std_logic lab=gp_on}
C {devices/lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 520 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {NOR series stack: as MPO1} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNO1
L=0.15
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 490 0 1 {name=l25 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 400 520 0 0 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 440 550 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NOR: 1/0.15} 460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MNO2
L=0.15
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 490 0 1 {name=l29 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 820 520 0 0 {name=l30 sig_type=std_logic lab=gp_on}
C {devices/lab_pin.sym} 860 550 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NOR: 1/0.15} 880 560 0 0 0.15 0.15 {}
T {gate sensing: the next device turns on only once the other is off} -100 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPS1
L=4
W=0.42
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l34 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 810 0 1 {name=l35 sig_type=std_logic lab=gn_off}
C {devices/lab_pin.sym} 20 780 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {GN sense: weak 0.42/4 pfet against a 2/0.15 nfet trips near 0.3 V, below the bridge nfet's threshold} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MNS1
L=0.15
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 750 0 1 {name=l37 sig_type=std_logic lab=gn_off}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 810 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 780 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {GN sense: see MPS1} 460 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MPS2
L=0.15
W=4
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 750 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 780 0 0 {name=l42 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 810 0 1 {name=l43 sig_type=std_logic lab=gp_on}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {GP sense: 4/0.15 pfet against a weak 0.42/4 nfet trips near PVDD-0.3 V, above the bridge pfet's turn-off} 880 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNS2
L=4
W=0.42
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l45 sig_type=std_logic lab=gp_on}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l46 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {GP sense: see MPS2} 1300 820 0 0 0.15 0.15 {}
T {pfet gate taper on PVDD and PVSS, about 4x a stage into 14 pF} -100 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPP1
L=0.15
W=6
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l49 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l50 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l51 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l52 sig_type=std_logic lab=PVDD}
T {taper 1: 6/3} 40 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MNP1
L=0.15
W=3
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l53 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l54 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l55 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l56 sig_type=std_logic lab=PVSS}
T {taper 1} 460 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1040 0 0 {name=MPP2
L=0.15
W=24
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l57 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l58 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l59 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l60 sig_type=std_logic lab=PVDD}
T {taper 2: 24/12} 880 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MNP2
L=0.15
W=12
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l61 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l63 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l64 sig_type=std_logic lab=PVSS}
T {taper 2} 1300 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MPP3
L=0.15
W=100
nf=10
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l65 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l67 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l68 sig_type=std_logic lab=PVDD}
T {taper 3: 100/50} 1720 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNP3
L=0.15
W=50
nf=10
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l69 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l70 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l71 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l72 sig_type=std_logic lab=PVSS}
T {taper 3} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MPP4
L=0.15
W=400
nf=40
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l73 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l74 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l75 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l76 sig_type=std_logic lab=PVDD}
T {taper 4: 400/200 drives the 14 pF bridge pfet gate with about 1 ns edges} 460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNP4
L=0.15
W=200
nf=40
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l77 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l78 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l79 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l80 sig_type=std_logic lab=PVSS}
T {taper 4} 880 1340 0 0 0.15 0.15 {}
T {nfet gate taper on PVDD and PVSS into 4.5 pF} -100 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPN1
L=0.15
W=2
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l81 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l82 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l83 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l84 sig_type=std_logic lab=PVDD}
T {taper 1: 2/1} 40 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MNN1
L=0.15
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l85 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l86 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l87 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l88 sig_type=std_logic lab=PVSS}
T {taper 1} 460 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MPN2
L=0.15
W=8
nf=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l89 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l90 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l91 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l92 sig_type=std_logic lab=PVDD}
T {taper 2: 8/4} 880 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MNN2
L=0.15
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l93 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l94 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l95 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l96 sig_type=std_logic lab=PVSS}
T {taper 2} 1300 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MPN3
L=0.15
W=32
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l97 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l98 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l99 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1700 1560 0 1 {name=l100 sig_type=std_logic lab=PVDD}
T {taper 3: 32/16} 1720 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNN3
L=0.15
W=16
nf=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l101 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l102 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l103 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l104 sig_type=std_logic lab=PVSS}
T {taper 3} 40 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MPN4
L=0.15
W=130
nf=13
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l105 sig_type=std_logic lab=PVDD}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l106 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 440 1850 0 1 {name=l107 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 1820 0 1 {name=l108 sig_type=std_logic lab=PVDD}
T {taper 4: 130/65 drives the 4.5 pF bridge nfet gate with about 1 ns edges} 460 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MNN4
L=0.15
W=65
nf=13
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l109 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l110 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l111 sig_type=std_logic lab=PVSS}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l112 sig_type=std_logic lab=PVSS}
T {taper 4} 880 1860 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p_PVDD lab=PVDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p_PVSS lab=PVSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -300 -90 0 0 {name=p_GP lab=GP}
C {devices/opin.sym} -300 -60 0 0 {name=p_GN lab=GN}
