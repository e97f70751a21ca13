v {xschem version=3.4.5 file_version=1.2
}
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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 -80 50 -60 50 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=pgate dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=fb dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=sleep dir=in}
B 5 77.5 27.5 82.5 32.5 {name=charging dir=in}
B 5 77.5 47.5 82.5 52.5 {name=filtering dir=in}
T {@symname} -55 -95 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {pgate} -55 -37 0 0 0.15 0.15 {}
T {in} -55 -7 0 0 0.15 0.15 {}
T {fb} -55 23 0 0 0.15 0.15 {}
T {out} 35 -7 0 0 0.15 0.15 {}
T {sleep} -55 43 0 0 0.15 0.15 {}
T {charging} 25 23 0 0 0.15 0.15 {}
T {filtering} 25 43 0 0 0.15 0.15 {}
