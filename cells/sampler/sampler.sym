v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
T {VDD} -55 -25 0 0 0.15 0.15 {}
T {VSS} -55 -5 0 0 0.15 0.15 {}
T {IN} -55 15 0 0 0.15 0.15 {}
T {OUT} 30 -5 0 0 0.15 0.15 {}
