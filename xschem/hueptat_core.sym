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
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=pgate dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=pcasc dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=pdiode dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=c dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=awake dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=sleep dir=in}
T {vdd} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {pgate} 75 -46 0 1 0.2 0.2 {}
T {pcasc} 75 -26 0 1 0.2 0.2 {}
T {pdiode} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 15 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {awake} -75 -6 0 0 0.2 0.2 {}
T {sleep} -75 14 0 0 0.2 0.2 {}
T {c} 75 14 0 1 0.2 0.2 {}
