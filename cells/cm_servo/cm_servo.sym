v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 -50 60 -50 {}
L 4 -80 50 -60 50 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=OUTP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=OUTN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VCM dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=CTR dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=IBIAS dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VOP dir=in}
B 5 77.5 27.5 82.5 32.5 {name=VON dir=in}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
T {VDD} -55 -55 0 0 0.15 0.15 {}
T {VSS} -55 -35 0 0 0.15 0.15 {}
T {OUTP} -55 -15 0 0 0.15 0.15 {}
T {OUTN} -55 5 0 0 0.15 0.15 {}
T {VCM} -55 25 0 0 0.15 0.15 {}
T {CTR} 25 -55 0 0 0.15 0.15 {}
T {IBIAS} -55 45 0 0 0.15 0.15 {}
T {VOP} 25 5 0 0 0.15 0.15 {}
T {VON} 25 25 0 0 0.15 0.15 {}
