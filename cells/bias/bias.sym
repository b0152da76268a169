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
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VCM dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=IOTA dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ICMP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ICAR dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ISRV dir=out}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
T {VSS} -55 -25 0 0 0.15 0.15 {}
T {VCM} 25 -45 0 0 0.15 0.15 {}
T {IOTA} 25 -25 0 0 0.15 0.15 {}
T {ICMP} 25 -5 0 0 0.15 0.15 {}
T {ICAR} 25 15 0 0 0.15 0.15 {}
T {ISRV} 25 35 0 0 0.15 0.15 {}
