v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, start-up, VCM divider} -200 -560 0 0 0.4 0.4 {}
T {core} 0 -520 0 0 0.3 0.3 {}
T {P 8/2: moderate inversion at 2 uA, leaves MN2 0.37 V at 1.62 V ss_cold} 100 -410 0 0 0.15 0.15 {}
T {N 4/4: 16 um2, 1.2 mV sigma against every output mirror} 100 -210 0 0 0.15 0.15 {}
T {K = 4 as four fingers of MN1 size, no m=} 400 -210 0 0 0.15 0.15 {}
T {RS 1.41/140: 33 kohm sets 2.0 uA at tt (1.5 uA ss_cold, 2.8 uA ff_hot)} 400 -90 0 0 0.15 0.15 {}
T {start-up} 640 -520 0 0 0.3 0.3 {}
T {4 in series, 0.42/8 each: 0.34 uA tt, 0.53 uA ff_hot, the only current left once running} 700 -870 0 0 0.15 0.15 {}
T {copy of MN1: sinks 2 uA against the 0.5 uA pull-up, so SU sits near VSS when running} 700 -210 0 0 0.15 0.15 {}
T {1/1: pulls PG down while the core is off, so both pfets feed MN1} 1000 -310 0 0 0.15 0.15 {}
T {outputs, sinking} 0 20 0 0 0.3 0.3 {}
T {2 uA, one MN1} 100 130 0 0 0.15 0.15 {}
T {4 uA for both comparators, two MN1 fingers} 400 130 0 0 0.15 0.15 {}
T {2 uA, one MN1} 700 130 0 0 0.15 0.15 {}
T {2 uA, one MN1} 1000 130 0 0 0.15 0.15 {}
T {VCM divider, gate loads only} 1300 -520 0 0 0.3 0.3 {}
T {1/1800: 0.58 Mohm each, 1.55 uA at 1.8 V (1.9 uA ff_hot); 0.05% sigma each, so VCM adds 0.017% of VDD to the servo offset} 1380 -410 0 0 0.15 0.15 {}
C {devices/iopin.sym} -240 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -450 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -240 -420 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -240 -390 0 0 {name=p4 lab=IOTA}
C {devices/opin.sym} -240 -360 0 0 {name=p5 lab=ICMP}
C {devices/opin.sym} -240 -330 0 0 {name=p6 lab=ICAR}
C {devices/opin.sym} -240 -300 0 0 {name=p7 lab=ISRV}
C {sky130_fd_pr/pfet_01v8.sym} 40 -400 0 0 {name=MP1
L=2
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l3 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MP2
L=2
W=8
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l7 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=MN1
L=4
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l11 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 -200 0 0 {name=MN2
L=4
W=16
nf=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l14 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l15 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -80 0 0 {name=RS
W=1.41
L=140
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -110 0 1 {name=l17 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -860 0 0 {name=MS1A
L=8
W=0.42
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -830 0 1 {name=l20 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 660 -890 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -860 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -860 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -760 0 0 {name=MS1B
L=8
W=0.42
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -730 0 1 {name=l24 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 660 -790 0 1 {name=l25 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 620 -760 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -760 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -660 0 0 {name=MS1C
L=8
W=0.42
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l28 sig_type=std_logic lab=SU3}
C {devices/lab_pin.sym} 660 -690 0 1 {name=l29 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -660 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -560 0 0 {name=MS1D
L=8
W=0.42
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l32 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l33 sig_type=std_logic lab=SU3}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=MS2
L=4
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l36 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l38 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MS3
L=1
W=1
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l40 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l42 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=MO1
L=4
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 110 0 1 {name=l44 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 60 170 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 140 0 0 {name=l46 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 60 140 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 140 0 0 {name=MO2
L=4
W=8
nf=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 110 0 1 {name=l48 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 360 170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 140 0 0 {name=l50 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 360 140 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MO3
L=4
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 110 0 1 {name=l52 sig_type=std_logic lab=ICAR}
C {devices/lab_pin.sym} 660 170 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 140 0 0 {name=l54 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 660 140 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 140 0 0 {name=MO4
L=4
W=4
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 110 0 1 {name=l56 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} 960 170 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 140 0 0 {name=l58 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 960 140 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -400 0 0 {name=RV1
W=1
L=1800
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -430 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -370 0 1 {name=l61 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -300 0 0 {name=RV2
W=1
L=1800
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l63 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l65 sig_type=std_logic lab=VSS}
