v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential two-stage integrator amplifier, folded cascode into common-source stages, Miller with nulling resistors, resistor-averaged CMFB on the tail} -200 -1560 0 0 0.5 0.5 {}
T {Budget at tt 1.8 V: 111 uA from the 2 uA IBIAS; A0 > 70 dB; GBW 10-20 MHz; PM 68 deg in the integrator network; CMFB PM 55 deg; input offset sigma <= 1 mV} -200 -1500 0 0 0.3 0.3 {}
T {Sign: VGP up drives f1 current down, x1 down, VOP up, so (VOP - VON) rises with (VGP - VGN).} -200 -1460 0 0 0.3 0.3 {}
T {bias: diodes fed from IBIAS} -100 -1330 0 0 0.4 0.4 {}
T {bias lines} 600 -1330 0 0 0.4 0.4 {}
T {input pair and tail} 1400 -1330 0 0 0.4 0.4 {}
T {folded cascode} 2600 -1330 0 0 0.4 0.4 {}
T {second stage, Miller} 3800 -1330 0 0 0.4 0.4 {}
T {CMFB} 5000 -1330 0 0 0.4 0.4 {}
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
T {8/10 nf=2: diode of the 2 uA IBIAS pin, unit 4/10 of the
top sources (gate line IBIAS)} 110 -1225 0 0 0.14 0.14 {}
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
T {8/10 nf=2: copy of MPB0, 2 uA into MNB0} 110 -1025 0 0 0.14 0.14 {}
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
T {2.67/12: diode, one finger of the sinks MN1/2 (vbn line)} 110 -825 0 0 0.14 0.14 {}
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
T {8/10 nf=2: 2 uA into MNB3} 110 -625 0 0 0.14 0.14 {}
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
T {1/16: long diode, vbnc = Vgs(MC) + 0.4 V: the sinks get
0.37 to 0.45 V, 0.15 V over Vdsat at every corner} 110 -425 0 0 0.14 0.14 {}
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
T {8/10 nf=2: 2 uA into MNB4} 110 -225 0 0 0.14 0.14 {}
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
T {4/2: diode, unit of MCT at 0.5 uA/sq (Vdsat 0.09 V)} 110 -25 0 0 0.14 0.14 {}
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
T {2.67/12: one sink finger, 2 uA out of MPB1} 810 -1225 0 0 0.14 0.14 {}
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
T {2.8/2: diode, one finger of the loads ML1/2 (vbp line)} 810 -1025 0 0 0.14 0.14 {}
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
T {2.67/12: one sink finger, 2 uA out of MPB3} 810 -825 0 0 0.14 0.14 {}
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
T {1/4 lvt: Vsg = Vsg(MPC) + 0.38 to 0.51 V, the top sources'
Vds (Vdsat 0.22 to 0.26 V); MPC keeps 0.5 V at ss_cold} 810 -625 0 0 0.14 0.14 {}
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
T {2.67/12: one sink finger, 2 uA out of MPB6} 810 -425 0 0 0.14 0.14 {}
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
T {28/4 nf=2: diode at 0.07 uA/sq, unit of the fixed tail MT
(Vdsat 0.095 V)} 810 -225 0 0 0.14 0.14 {}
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
T {112/4 nf=8: 8 uA fixed tail at Vdsat 0.095 V; L 4 keeps
gds at 0.1 to 0.2 uS, so the CM path through Cint and the
tail stays well under unity} 1610 -1225 0 0 0.14 0.14 {}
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
T {40/1 nf=4: CMFB part of the tail, 4x MPD, 12 uA (range 0
to 23 uA) at Vdsat 0.1 V; L 1 keeps the cmd pole near 25
MHz} 1610 -1025 0 0 0.14 0.14 {}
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
T {288/2.4 nf=12 lvt: 691 um2 for 0.59 mV pair sigma (DR9);
9.9 uA at 0.082 uA/sq gives gm/Id 16.5 and leaves 0.24 V
on the tail at ss_cold, 1.57 V, 0.69 V in} 1610 -725 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -700 0 0 {name=MI2
W=288
L=2.4
nf=12
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l65 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l66 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l68 sig_type=std_logic lab=tail}
T {288/2.4 nf=12 lvt: as MI1, body on the tail for the lowest
Vsg} 2110 -725 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1200 0 0 {name=MP1
W=24
L=10
nf=6
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 -1170 0 1 {name=l69 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2680 -1200 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2720 -1230 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {24/10 nf=6: 6 uA top source, 240 um2 at gm/Id 7, adds 0.14
mV to the input sigma (DR9)} 2810 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1200 0 0 {name=MP2
W=24
L=10
nf=6
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3220 -1170 0 1 {name=l73 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 3180 -1200 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3220 -1230 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -1200 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {24/10 nf=6: as MP1} 3310 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1000 0 0 {name=MPC1
W=10
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l77 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l79 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {10/0.5 lvt: cascode at 0.3 uA/sq, lvt so vbpc fits under
1.57 V} 2810 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -1000 0 0 {name=MPC2
W=10
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3220 -970 0 1 {name=l81 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 3180 -1000 0 0 {name=l82 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 3220 -1030 0 1 {name=l83 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 3220 -1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {10/0.5 lvt: as MPC1} 3310 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=MC1
W=10
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l85 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l87 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {10/0.5: cascode, gm 125 uS against about 0.15 pF on f1
puts the folding pole near 100 MHz} 2810 -825 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -800 0 0 {name=MC2
W=10
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3220 -830 0 1 {name=l89 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 3180 -800 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3220 -770 0 1 {name=l91 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3220 -800 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {10/0.5: as MC1} 3310 -825 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MN1
W=21.36
L=12
nf=8
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l93 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {21.36/12 nf=8: 16 uA sink (pair 10 + cascode 6), 256 um2
at gm/Id 7, adds 0.20 mV to the input sigma (DR9)} 2810 -625 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -600 0 0 {name=MN2
W=21.36
L=12
nf=8
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l97 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {21.36/12 nf=8: as MN1} 3310 -625 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -1200 0 0 {name=ML1
W=42
L=2
nf=15
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3920 -1170 0 1 {name=l101 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 3880 -1200 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3920 -1230 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 -1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {42/2 nf=15: 15x MPB1, 30 uA load, Vdsat 0.19 V leaves room
for VDD/2 + 0.35 V at 1.57 V} 4010 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -1200 0 0 {name=ML2
W=42
L=2
nf=15
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4420 -1170 0 1 {name=l105 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 4380 -1200 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4420 -1230 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {42/2 nf=15: as ML1} 4510 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -1000 0 0 {name=MO1
W=12
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3920 -1030 0 1 {name=l109 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 3880 -1000 0 0 {name=l110 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3920 -970 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {12/0.5: gm 480 uS into about 2.1 pF (comparator, Cint in
series with the pair, CS) puts p2 near 35 MHz} 4010 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1000 0 0 {name=MO2
W=12
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4420 -1030 0 1 {name=l113 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 4380 -1000 0 0 {name=l114 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 4420 -970 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 -1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {12/0.5: as MO1} 4510 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -750 0 0 {name=RZ1
W=1
L=18
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -780 0 1 {name=l117 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3900 -720 0 1 {name=l118 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3880 -750 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {1/18: 6.2 kohm, above 1/gm2 = 2.1 kohm, puts the zero in
the left half plane near 19 MHz} 4010 -775 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -750 0 0 {name=RZ2
W=1
L=18
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 -780 0 1 {name=l120 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 4400 -720 0 1 {name=l121 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 4380 -750 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {1/18: as RZ1} 4510 -775 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -550 0 0 {name=CC1
W=32.3
L=32.3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -580 0 1 {name=l123 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3900 -520 0 1 {name=l124 sig_type=std_logic lab=VOP}
T {32.3x32.3: 2.1 pF Miller, GBW = gm1/(2 pi Cc) = 12 MHz;
bottom plate on VOP} 4010 -575 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -550 0 0 {name=CC2
W=32.3
L=32.3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 -580 0 1 {name=l125 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 4400 -520 0 1 {name=l126 sig_type=std_logic lab=VON}
T {32.3x32.3: as CC1} 4510 -575 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 5100 -1200 0 0 {name=RS1
W=0.35
L=500
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -1230 0 1 {name=l127 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 5100 -1170 0 1 {name=l128 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 5080 -1200 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {0.35/500: 500 kohm sense, twice the 240 kohm output
resistance (3 dB of A0)} 5210 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/res_high_po.sym} 5600 -1200 0 0 {name=RS2
W=0.35
L=500
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 -1230 0 1 {name=l130 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 5600 -1170 0 1 {name=l131 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 5580 -1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {0.35/500: as RS1} 5710 -1225 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 -1000 0 0 {name=CS1
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -1030 0 1 {name=l133 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 5100 -970 0 1 {name=l134 sig_type=std_logic lab=vcms}
T {10x10: 0.21 pF across RS1 puts the sense zero at 1.5 MHz,
under the 4 MHz CMFB crossover} 5210 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -1000 0 0 {name=CS2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 -1030 0 1 {name=l135 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 5600 -970 0 1 {name=l136 sig_type=std_logic lab=vcms}
T {10x10: as CS1} 5710 -1025 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -750 0 0 {name=MCA
W=16
L=1
nf=2
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5120 -780 0 1 {name=l137 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 5080 -750 0 0 {name=l138 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 5120 -720 0 1 {name=l139 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 5120 -750 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {16/1 nf=2: 3 uA at gm/Id 22; with the 1:4 mirror it sets
the CMFB unity gain near 4 MHz} 5210 -775 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -750 0 0 {name=MCB
W=16
L=1
nf=2
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5620 -780 0 1 {name=l141 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5580 -750 0 0 {name=l142 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5620 -720 0 1 {name=l143 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 5620 -750 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {16/1 nf=2: as MCA, gate on VCM} 5710 -775 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 5350 -550 0 0 {name=MCT
W=12
L=2
nf=3
model=nfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5370 -580 0 1 {name=l145 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 5330 -550 0 0 {name=l146 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 5370 -520 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5370 -550 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {12/2 nf=3: 6 uA CMFB tail, 3x MNB4, Vdsat 0.09 V; keeps
0.13 V at ss_cold, 1.57 V} 5460 -575 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -350 0 0 {name=MPD
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5120 -320 0 1 {name=l149 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 5080 -350 0 0 {name=l150 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 5120 -380 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5120 -350 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {10/1: diode, one finger of MPA (mirror 1:4)} 5210 -375 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -350 0 0 {name=MPD2
W=10
L=1
nf=1
model=pfet_01v8
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5620 -320 0 1 {name=l153 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5580 -350 0 0 {name=l154 sig_type=std_logic lab=cmd2}
C {devices/lab_pin.sym} 5620 -380 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5620 -350 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {10/1: dummy diode so MCB sees the drain voltage of MCA} 5710 -375 0 0 0.14 0.14 {}
C {devices/iopin.sym} -300 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -1120 0 0 {name=p3 lab=VGP}
C {devices/ipin.sym} -300 -1080 0 0 {name=p4 lab=VGN}
C {devices/opin.sym} -300 -1040 0 0 {name=p5 lab=VOP}
C {devices/opin.sym} -300 -1000 0 0 {name=p6 lab=VON}
C {devices/ipin.sym} -300 -960 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -300 -920 0 0 {name=p8 lab=IBIAS}
