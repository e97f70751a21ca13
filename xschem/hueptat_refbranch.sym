v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pgate dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pcasc dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbg dir=out}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sleep dir=in}
T {vdd} -8 -55 0 0 0.2 0.2 {}
T {vss} -8 42 0 0 0.2 0.2 {}
T {pgate} -75 -28 0 0 0.2 0.2 {}
T {pcasc} -75 12 0 0 0.2 0.2 {}
T {vbg} 45 -8 0 0 0.2 0.2 {}
T {sleep} -75 32 0 0 0.2 0.2 {}
T {@symname} -60 64 0 0 0.2 0.2 {}
T {@name} 84 -80 0 0 0.2 0.2 {}
