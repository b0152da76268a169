v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 80 -40 60 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=TRI dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=CTR dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
T {VSS} -55 -25 0 0 0.15 0.15 {}
T {CLK} -55 -5 0 0 0.15 0.15 {}
T {TRI} 25 -45 0 0 0.15 0.15 {}
T {CTR} -55 15 0 0 0.15 0.15 {}
T {IBIAS} -55 35 0 0 0.15 0.15 {}
