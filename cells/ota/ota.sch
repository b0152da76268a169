v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential two-stage integrator amplifier, folded cascode into common-source stages, Miller with nulling resistors, resistor-averaged CMFB on the tail} -200 -1560 0 0 0.5 0.5 {}
T {Budget at tt 1.8 V: 108 uA from the 2 uA IBIAS; A0 > 70 dB; GBW 10-20 MHz; PM 68 deg in the integrator network; CMFB PM 55 deg; input offset sigma <= 1 mV} -200 -1500 0 0 0.3 0.3 {}
T {Sign: VGP up drives f1 current down, x1 down, VOP up, so (VOP - VON) rises with (VGP - VGN).} -200 -1460 0 0 0.3 0.3 {}
T {bias: diodes fed from IBIAS} -100 -1330 0 0 0.4 0.4 {}
T {bias lines} 600 -1330 0 0 0.4 0.4 {}
T {input pair and tail} 1400 -1330 0 0 0.4 0.4 {}
T {folded cascode} 2500 -1330 0 0 0.4 0.4 {}
T {second stage, Miller} 3600 -1330 0 0 0.4 0.4 {}
T {CMFB} 4800 -1330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MPB0
W=8
L=10
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {8/10 nf=2: diode of the 2 uA IBIAS pin, unit 4/10 of the top sources (gate line IBIAS)} 110 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPB2
W=8
L=10
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {8/10 nf=2: copy of MPB0, 2 uA into MNB0} 110 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNB0
W=2.67
L=12
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2.67/12: diode, one finger of the sinks MN1/2 (vbn line)} 110 -810 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPB4
W=8
L=10
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l13 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {8/10 nf=2: 2 uA into MNB3} 110 -610 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNB3
W=1
L=16
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1/16: long diode, vbnc = Vgs(MC) + 0.4 V so the sinks keep 0.15 V over Vdsat at every corner} 110 -410 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB5
W=8
L=10
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {8/10 nf=2: 2 uA into MNB4} 110 -210 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB4
W=4
L=2
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4/2: diode, one finger of MCT at 0.5 uA/sq (Vdsat 0.1 V)} 110 -10 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1200 0 0 {name=MNB1
W=2.67
L=12
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -1230 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -1170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -1200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2.67/12: one sink finger, 2 uA out of MPB1} 810 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MPB1
W=2.8
L=2
nf=1
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2.8/2: diode, one finger of the loads ML1/2 (vbp line)} 810 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -800 0 0 {name=MNB2
W=2.67
L=12
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l37 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2.67/12: one sink finger, 2 uA out of MPB3} 810 -810 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=MPB3
W=1
L=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l41 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {1/4 lvt: Vsg = Vsg(MPC) + 0.35 to 0.6 V, the top sources' Vds, with 0.45 V left for MPC at ss 1.57 V} 810 -610 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MNB5
W=2.67
L=12
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l45 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2.67/12: one sink finger, 2 uA out of MPB6} 810 -410 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPB6
W=28
L=4
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l49 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l50 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {28/4 nf=2: diode at 0.3 uA/sq, unit of the fixed tail MT (Vdsat 0.09 V)} 810 -210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1200 0 0 {name=MT
W=112
L=4
nf=8
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l54 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {112/4 nf=8: 8 uA fixed tail at Vdsat 0.09 V; L 4 keeps gds near 0.3 uS at 0.3 V so the CM path through Cint and the tail stays under unity} 1610 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1000 0 0 {name=MPA
W=40
L=1
nf=4
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l58 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {40/1 nf=4: CMFB part of the tail, 4x MPD, 12 uA (0 to 24 uA range); L 1 keeps the cmd pole near 20 MHz} 1610 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MI1
W=288
L=2.4
nf=12
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l61 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l62 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l64 sig_type=std_logic lab=tail}
T {288/2.4 nf=12 lvt: 691 um2 for 0.58 mV pair sigma (DR9); 10 uA at 0.083 uA/sq gives gm/Id 16 and Vsg 0.65 V at ss_cold, 0.23 V left on the tail at 1.57 V} 1610 -710 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -700 0 0 {name=MI2
W=288
L=2.4
nf=12
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l65 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l66 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l68 sig_type=std_logic lab=tail}
T {288/2.4 nf=12 lvt: as MI1, body on the tail for the lowest Vsg} 2010 -710 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1200 0 0 {name=MP1
W=24
L=10
nf=6
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2620 -1170 0 1 {name=l69 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {24/10 nf=6: 6 uA top source, 240 um2 at gm/Id 8, 0.15 mV of input offset (DR9)} 2710 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1200 0 0 {name=MP2
W=24
L=10
nf=6
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3020 -1170 0 1 {name=l73 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2980 -1200 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3020 -1230 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -1200 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {24/10 nf=6: as MP1} 3110 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1000 0 0 {name=MPC1
W=10
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l77 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l79 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2620 -1000 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {10/0.5 lvt: cascode at 1.4 uA/sq, lvt so vbpc fits under 1.57 V} 2710 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1000 0 0 {name=MPC2
W=10
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=l81 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=l82 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=l83 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {10/0.5 lvt: as MPC1} 3110 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -800 0 0 {name=MC1
W=10
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2620 -830 0 1 {name=l85 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2580 -800 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2620 -770 0 1 {name=l87 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2620 -800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {10/0.5: cascode, gm 150 uS puts the folding pole near 100 MHz} 2710 -810 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -800 0 0 {name=MC2
W=10
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l89 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l91 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {10/0.5: as MC1} 3110 -810 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=MN1
W=21.36
L=12
nf=8
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l93 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {21.36/12 nf=8: 17 uA sink (pair 10 + top 7), 256 um2 at gm/Id 7.6, 0.23 mV of input offset (DR9)} 2710 -610 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MN2
W=21.36
L=12
nf=8
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l97 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {21.36/12 nf=8: as MN1} 3110 -610 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1200 0 0 {name=ML1
W=42
L=2
nf=15
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3720 -1170 0 1 {name=l101 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 3680 -1200 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3720 -1230 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {42/2 nf=15: 15x MPB1, 27 uA load, Vdsat 0.2 V leaves VDD/2+0.35 V at 1.57 V} 3810 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1200 0 0 {name=ML2
W=42
L=2
nf=15
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4120 -1170 0 1 {name=l105 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 4080 -1200 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4120 -1230 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4120 -1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {42/2 nf=15: as ML1} 4210 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1000 0 0 {name=MO1
W=12
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3720 -1030 0 1 {name=l109 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 3680 -1000 0 0 {name=l110 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3720 -970 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 -1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {12/0.5: gm 440 uS into about 2 pF (comparator plus Cint in series with the pair) puts p2 near 35 MHz} 3810 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1000 0 0 {name=MO2
W=12
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4120 -1030 0 1 {name=l113 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 4080 -1000 0 0 {name=l114 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 4120 -970 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 -1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {12/0.5: as MO1} 4210 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -750 0 0 {name=RZ1
W=1
L=18
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -780 0 1 {name=l117 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3700 -720 0 1 {name=l118 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3680 -750 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {1/18: 6.2 kohm nulling resistor, zero in the left half plane near 30 MHz} 3810 -760 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 4100 -750 0 0 {name=RZ2
W=1
L=18
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 4100 -780 0 1 {name=l120 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 4100 -720 0 1 {name=l121 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 4080 -750 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {1/18: as RZ1} 4210 -760 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -550 0 0 {name=CC1
W=32.3
L=32.3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -580 0 1 {name=l123 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3700 -520 0 1 {name=l124 sig_type=std_logic lab=VOP}
T {32.3x32.3: 2.1 pF Miller, GBW = gm1/(2 pi Cc) near 14 MHz; bottom plate on VOP} 3810 -560 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -550 0 0 {name=CC2
W=32.3
L=32.3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 4100 -580 0 1 {name=l125 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 4100 -520 0 1 {name=l126 sig_type=std_logic lab=VON}
T {32.3x32.3: as CC1} 4210 -560 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -1200 0 0 {name=RS1
W=0.35
L=500
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 4900 -1230 0 1 {name=l127 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 4900 -1170 0 1 {name=l128 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4880 -1200 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {0.35/500: 500 kohm sense, loads each output far less than its 80 kohm} 5010 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 5300 -1200 0 0 {name=RS2
W=0.35
L=500
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 5300 -1230 0 1 {name=l130 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 5300 -1170 0 1 {name=l131 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 5280 -1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {0.35/500: as RS1} 5410 -1210 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -1000 0 0 {name=CS1
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 4900 -1030 0 1 {name=l133 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 4900 -970 0 1 {name=l134 sig_type=std_logic lab=vcms}
T {10x10: 0.2 pF across RS1 so the sense is capacitive above 1.6 MHz (CMFB phase)} 5010 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 -1000 0 0 {name=CS2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 5300 -1030 0 1 {name=l135 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 5300 -970 0 1 {name=l136 sig_type=std_logic lab=vcms}
T {10x10: as CS1} 5410 -1010 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -750 0 0 {name=MCA
W=16
L=1
nf=2
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4920 -780 0 1 {name=l137 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 4880 -750 0 0 {name=l138 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4920 -720 0 1 {name=l139 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 4920 -750 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {16/1 nf=2: 3 uA in weak inversion, gm/Id 25 sets the CMFB unity gain near 4 MHz} 5010 -760 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -750 0 0 {name=MCB
W=16
L=1
nf=2
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5320 -780 0 1 {name=l141 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5280 -750 0 0 {name=l142 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5320 -720 0 1 {name=l143 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 5320 -750 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {16/1 nf=2: as MCA, gate on VCM} 5410 -760 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -550 0 0 {name=MCT
W=12
L=2
nf=3
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5120 -580 0 1 {name=l145 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 5080 -550 0 0 {name=l146 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 5120 -520 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5120 -550 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {12/2 nf=3: 6 uA CMFB tail, 3x MNB4, Vdsat 0.1 V under VCM - Vgs at 1.57 V} 5210 -560 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -350 0 0 {name=MPD
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4920 -320 0 1 {name=l149 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 4880 -350 0 0 {name=l150 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 4920 -380 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4920 -350 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {10/1: diode, one finger of MPA (mirror 1:4)} 5010 -360 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -350 0 0 {name=MPD2
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5320 -320 0 1 {name=l153 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5280 -350 0 0 {name=l154 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5320 -380 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5320 -350 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {10/1: dummy diode so MCB sees the drain voltage of MCA} 5410 -360 0 0 0.14 0.14 {}
C {devices/iopin.sym} -300 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -1120 0 0 {name=p3 lab=VGP}
C {devices/ipin.sym} -300 -1080 0 0 {name=p4 lab=VGN}
C {devices/opin.sym} -300 -1040 0 0 {name=p5 lab=VOP}
C {devices/opin.sym} -300 -1000 0 0 {name=p6 lab=VON}
C {devices/ipin.sym} -300 -960 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -300 -920 0 0 {name=p8 lab=IBIAS}
