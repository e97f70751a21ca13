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
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=sleep dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=charging dir=out}
B 5 77.5 17.5 82.5 22.5 {name=filtering dir=out}
T {@symname} -55 -75 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {sleep} -55 -7 0 0 0.15 0.15 {}
T {charging} 10 -27 0 0 0.15 0.15 {}
T {filtering} 10 13 0 0 0.15 0.15 {}
