v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_servo: bridge common mode against VCM, PI onto CTR} -200 -960 0 0 0.4 0.4 {}
T {sense, two poles} 0 -920 0 0 0.3 0.3 {}
T {3 Rc units a side, 1 Mohm each, so S1 sees 0.5 Mohm} 80 -880 0 0 0.15 0.15 {}
T {40 x 40: 3.2 pF on 0.5 Mohm; loaded by the second stage, the poles lie near 54 and 209 kHz (estimate)} 1080 -830 0 0 0.15 0.15 {}
T {3 Rc units, 1 Mohm} 1540 -880 0 0 0.15 0.15 {}
T {22 x 22: 1 pF with the pair's gates. SENSE keeps 0.11 Vpp of the 450 kHz ripple at ss_cold, half the Gm's linear range} 2080 -830 0 0 0.15 0.15 {}
T {bias} 0 -620 0 0 0.3 0.3 {}
T {4 x 2/2: takes the 2 uA of ISRV} 100 -530 0 0 0.15 0.15 {}
T {two units: 1 uA into MB3} 500 -530 0 0 0.15 0.15 {}
T {2/4 diode at 1 uA} 500 -370 0 0 0.15 0.15 {}
T {Gm: degenerated LVT pair, output 1/6 of the pair's difference} 1000 -620 0 0 0.3 0.3 {}
T {LVT 24/4 in 8/4 fingers: 96 um2 each, weak inversion at 300 nA, tail at 0.23 V at ss_cold} 1100 -370 0 0 0.15 0.15 {}
T {one Rc unit a leg: about 2.2 uS, linear to about 0.2 V, twice the ripple at SENSE} 1540 -370 0 0 0.15 0.15 {}
T {2.4/8: 600 nA tail, one device, so its mismatch adds no offset} 1100 -50 0 0 0.15 0.15 {}
T {loads and copies} 2000 -620 0 0 0.3 0.3 {}
T {6 fingers of 8/12 at 50 nA: 96 um2 a finger for about 1 mV of offset a copy, diode pole near 300 kHz (estimate)} 2100 -530 0 0 0.15 0.15 {}
T {A and B: one finger each, 1/6 of a side, through copies of one shape} 2660 -530 0 0 0.15 0.15 {}
T {cascodes 8/2: at 4/8 the 50 nA copies sat at the edge of triode (Vds 49 mV at ss_cold) and the servo's offset read 1.8 mV; now 0.06 to 0.1 mV} 2660 -390 0 0 0.15 0.15 {}
T {wide-swing cascode on NB} 3160 -230 0 0 0.15 0.15 {}
T {1 to 1 in 4/12 fingers of one shape: a 2 to 1 mirror of nf 2 against nf 1 read 1.2% apart} 3160 -90 0 0 0.15 0.15 {}
T {PI: Rz in series with CINT, returned to AVG} 2000 80 0 0 0.3 0.3 {}
T {Rz 2 Rc units, 667 kohm: the proportional path, servo loop near 17 to 19 kHz with 72 deg or more in carrier_loop} 2080 120 0 0 0.15 0.15 {}
T {120 x 120: 29 pF, zero near 8 kHz with Rz. Returned to AVG, so CTR starts at the OTA's output common mode and INT holds only what follows the OTA} 2680 170 0 0 0.15 0.15 {}
T {OTA output common mode} 3100 80 0 0 0.3 0.3 {}
T {one Rc unit a side: AVG at 167 kohm} 3180 170 0 0 0.15 0.15 {}
T {buffer: carries the Rcen current so that INT sees none} 0 -160 0 0 0.3 0.3 {}
T {LVT 4/2: 0.5 uA each, tail at 0.24 V at 1.62 V ss_cold} 100 -50 0 0 0.15 0.15 {}
T {LVT pfet 4/8 loads: UD sits near CTR, which keeps the follower's systematic offset within about 1 mV} 100 110 0 0 0.15 0.15 {}
T {1 uA tail} 100 270 0 0 0.15 0.15 {}
T {1 pF keeps the follower's phase margin and soaks the Rcen triangle current} 680 270 0 0 0.15 0.15 {}
C {devices/iopin.sym} -240 -880 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -850 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -820 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -240 -790 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -240 -760 0 0 {name=p5 lab=VCM}
C {devices/opin.sym} -240 -730 0 0 {name=p6 lab=CTR}
C {devices/iopin.sym} -240 -700 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -240 -670 0 0 {name=p8 lab=VOP}
C {devices/ipin.sym} -240 -640 0 0 {name=p9 lab=VON}
C {sky130_fd_pr/res_high_po.sym} 40 -820 0 0 {name=RSP1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -850 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 40 -790 0 1 {name=l2 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -820 0 0 {name=RSP2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -850 0 1 {name=l4 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 200 -790 0 1 {name=l5 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -820 0 0 {name=RSP3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -850 0 1 {name=l7 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 360 -790 0 1 {name=l8 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 340 -820 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -820 0 0 {name=RSN1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l11 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 -820 0 0 {name=RSN2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -850 0 1 {name=l13 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 680 -790 0 1 {name=l14 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 660 -820 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -820 0 0 {name=RSN3
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l16 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l17 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 820 -820 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -820 0 0 {name=CS1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -850 0 1 {name=l19 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1040 -790 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -820 0 0 {name=RS20
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l21 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1500 -790 0 1 {name=l22 sig_type=std_logic lab=S20}
C {devices/lab_pin.sym} 1480 -820 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1660 -820 0 0 {name=RS21
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 -850 0 1 {name=l24 sig_type=std_logic lab=S20}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l25 sig_type=std_logic lab=S21}
C {devices/lab_pin.sym} 1640 -820 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 -820 0 0 {name=RS22
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l27 sig_type=std_logic lab=S21}
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l28 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1800 -820 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -820 0 0 {name=CS2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -850 0 1 {name=l30 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2040 -790 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -520 0 0 {name=MB0
L=2
W=8
nf=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -550 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -490 0 1 {name=l33 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -520 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -520 0 0 {name=MB2
L=2
W=4
nf=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -550 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -490 0 1 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 -520 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -360 0 0 {name=MB3
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l40 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l42 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -360 0 0 {name=MGA
L=4
W=24
nf=3
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -390 0 1 {name=l44 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l45 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l46 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -200 0 0 {name=MGB
L=4
W=24
nf=3
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l48 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l49 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l50 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -360 0 0 {name=RLA1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l52 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l53 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RLB1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l55 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l56 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=MT
L=8
W=2.4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l58 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l60 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -520 0 0 {name=MDA
L=12
W=48
nf=6
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -550 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -490 0 1 {name=l63 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l64 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2060 -520 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -380 0 0 {name=MDB
L=12
W=48
nf=6
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -410 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -350 0 1 {name=l67 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l68 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2060 -380 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -520 0 0 {name=MOA2
L=12
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -490 0 1 {name=l71 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2580 -520 0 0 {name=l72 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2620 -520 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -380 0 0 {name=MOA1
L=2
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l74 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l75 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 2580 -380 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -520 0 0 {name=MOB2
L=12
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -550 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l79 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 3080 -520 0 0 {name=l80 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3120 -520 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -380 0 0 {name=MOB1
L=2
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -410 0 1 {name=l82 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 3120 -350 0 1 {name=l83 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 3080 -380 0 0 {name=l84 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3120 -380 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -220 0 0 {name=MNF1
L=8
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -250 0 1 {name=l86 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 3120 -190 0 1 {name=l87 sig_type=std_logic lab=NFS}
C {devices/lab_pin.sym} 3080 -220 0 0 {name=l88 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3120 -220 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -80 0 0 {name=MNF2
L=12
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -110 0 1 {name=l90 sig_type=std_logic lab=NFS}
C {devices/lab_pin.sym} 3120 -50 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 -80 0 0 {name=l92 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 3120 -80 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -220 0 0 {name=MNO1
L=8
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l94 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l95 sig_type=std_logic lab=NOS}
C {devices/lab_pin.sym} 2580 -220 0 0 {name=l96 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -80 0 0 {name=MNO2
L=12
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l98 sig_type=std_logic lab=NOS}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l100 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 180 0 0 {name=RZ1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l102 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 2040 210 0 1 {name=l103 sig_type=std_logic lab=Z1}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 180 0 0 {name=RZ2
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 150 0 1 {name=l105 sig_type=std_logic lab=Z1}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l106 sig_type=std_logic lab=IZ}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 180 0 0 {name=CINT model=cap_mim_m3_1 W=120 L=120 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 150 0 1 {name=l108 sig_type=std_logic lab=IZ}
C {devices/lab_pin.sym} 2640 210 0 1 {name=l109 sig_type=std_logic lab=AVG}
C {sky130_fd_pr/res_high_po.sym} 3140 180 0 0 {name=RAP1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 150 0 1 {name=l110 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 3140 210 0 1 {name=l111 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 3120 180 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 180 0 0 {name=RAN1
W=0.35
L=342
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 150 0 1 {name=l113 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 3300 210 0 1 {name=l114 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 3280 180 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -40 0 0 {name=MU1
L=2
W=4
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l116 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l117 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l118 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=MU2
L=2
W=4
nf=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l120 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l121 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l122 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 120 0 0 {name=MU3
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 90 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 150 0 1 {name=l125 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 20 120 0 0 {name=l126 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 60 120 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 120 0 0 {name=MU4
L=8
W=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 90 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 150 0 1 {name=l129 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 420 120 0 0 {name=l130 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 460 120 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 280 0 0 {name=MU5
L=4
W=2
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 250 0 1 {name=l132 sig_type=std_logic lab=UT}
C {devices/lab_pin.sym} 60 310 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l134 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 60 280 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 280 0 0 {name=CCTR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 1 {name=l136 sig_type=std_logic lab=CTR}
C {devices/lab_pin.sym} 640 310 0 1 {name=l137 sig_type=std_logic lab=VSS}
