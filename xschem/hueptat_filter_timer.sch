v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -440 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -360 0 0 {name=p3 lab=sleep}
C {devices/opin.sym} -440 -330 0 0 {name=p4 lab=charging}
C {devices/opin.sym} -440 -300 0 0 {name=p5 lab=filtering}

T {WAKE TIMER} 550 -420 0 0 0.3 0.3 {}
T {While off, and until the timing node crosses the first inverter 10 to 13 us after en rises, charging is high and filtering low, so each buffer's filter hangs on its output.} 550 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -300 0 0 {name=MW1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l85 lab=hold}
C {devices/lab_pin.sym} 570 -270 0 0 {name=l86 lab=wait1}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l87 lab=vdd}
T {ten long devices from vdd, 26 to 81 nA over the corners, off while hold is high. A mirror unit on pgate would end the wait within 1 us, because the kick raises its current tenfold.} 550 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 670 -300 0 0 {name=MW2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 690 -330 0 0 {name=l88 lab=wait1}
C {devices/lab_pin.sym} 650 -300 0 0 {name=l89 lab=hold}
C {devices/lab_pin.sym} 690 -270 0 0 {name=l90 lab=wait2}
C {devices/lab_pin.sym} 690 -300 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 790 -300 0 0 {name=MW3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 810 -330 0 0 {name=l92 lab=wait2}
C {devices/lab_pin.sym} 770 -300 0 0 {name=l93 lab=hold}
C {devices/lab_pin.sym} 810 -270 0 0 {name=l94 lab=wait3}
C {devices/lab_pin.sym} 810 -300 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 910 -300 0 0 {name=MW4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 930 -330 0 0 {name=l96 lab=wait3}
C {devices/lab_pin.sym} 890 -300 0 0 {name=l97 lab=hold}
C {devices/lab_pin.sym} 930 -270 0 0 {name=l98 lab=wait4}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1030 -300 0 0 {name=MW5 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -330 0 0 {name=l100 lab=wait4}
C {devices/lab_pin.sym} 1010 -300 0 0 {name=l101 lab=hold}
C {devices/lab_pin.sym} 1050 -270 0 0 {name=l102 lab=wait5}
C {devices/lab_pin.sym} 1050 -300 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -300 0 0 {name=MW6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -330 0 0 {name=l104 lab=wait5}
C {devices/lab_pin.sym} 1130 -300 0 0 {name=l105 lab=hold}
C {devices/lab_pin.sym} 1170 -270 0 0 {name=l106 lab=wait6}
C {devices/lab_pin.sym} 1170 -300 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1270 -300 0 0 {name=MW7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1290 -330 0 0 {name=l108 lab=wait6}
C {devices/lab_pin.sym} 1250 -300 0 0 {name=l109 lab=hold}
C {devices/lab_pin.sym} 1290 -270 0 0 {name=l110 lab=wait7}
C {devices/lab_pin.sym} 1290 -300 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -300 0 0 {name=MW8 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1410 -330 0 0 {name=l112 lab=wait7}
C {devices/lab_pin.sym} 1370 -300 0 0 {name=l113 lab=hold}
C {devices/lab_pin.sym} 1410 -270 0 0 {name=l114 lab=wait8}
C {devices/lab_pin.sym} 1410 -300 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1510 -300 0 0 {name=MW9 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 -330 0 0 {name=l116 lab=wait8}
C {devices/lab_pin.sym} 1490 -300 0 0 {name=l117 lab=hold}
C {devices/lab_pin.sym} 1530 -270 0 0 {name=l118 lab=wait9}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1630 -300 0 0 {name=MW10 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -330 0 0 {name=l120 lab=wait9}
C {devices/lab_pin.sym} 1610 -300 0 0 {name=l121 lab=hold}
C {devices/lab_pin.sym} 1650 -270 0 0 {name=l122 lab=timer}
C {devices/lab_pin.sym} 1650 -300 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -140 0 0 {name=MWR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l124 lab=timer}
C {devices/lab_pin.sym} 530 -140 0 0 {name=l125 lab=sleep}
C {devices/lab_pin.sym} 570 -110 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 570 -140 0 0 {name=l127 lab=vss}
T {empties the timing node while off} 600 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -140 0 0 {name=MWC L=14 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -170 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 830 -140 0 0 {name=l129 lab=timer}
C {devices/lab_pin.sym} 870 -110 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 870 -140 0 0 {name=l131 lab=vss}
T {gate capacitor, about 1 pF inverted. It stays depleted below VT, which evens the wait over the corners.} 900 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -160 0 0 {name=MI1P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -190 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1230 -160 0 0 {name=l133 lab=timer}
C {devices/lab_pin.sym} 1270 -130 0 0 {name=l134 lab=charging}
C {devices/lab_pin.sym} 1270 -160 0 0 {name=l135 lab=vdd}
T {first inverter. Its threshold, 0.66 V at slow_cold to 1.03 V at fast_hot, follows vdd as the charging current does.} 1300 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -40 0 0 {name=MI1N L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -70 0 0 {name=l136 lab=charging}
C {devices/lab_pin.sym} 1230 -40 0 0 {name=l137 lab=timer}
C {devices/lab_pin.sym} 1270 -10 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1270 -40 0 0 {name=l139 lab=vss}
T {L = 4 limits the current while the timing node crosses} 1300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -160 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -190 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1530 -160 0 0 {name=l141 lab=charging}
C {devices/lab_pin.sym} 1570 -130 0 0 {name=l142 lab=filtering}
C {devices/lab_pin.sym} 1570 -160 0 0 {name=l143 lab=vdd}
T {second inverter for the other switch phase. L = 1, because a short PMOS here leaked 37 nA at fast_hot while off.} 1600 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -40 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -70 0 0 {name=l144 lab=filtering}
C {devices/lab_pin.sym} 1530 -40 0 0 {name=l145 lab=charging}
C {devices/lab_pin.sym} 1570 -10 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1570 -40 0 0 {name=l147 lab=vss}
T {matched to MI2P} 1600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 50 -160 0 0 {name=MH1P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -190 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 30 -160 0 0 {name=l149 lab=sleep}
C {devices/lab_pin.sym} 70 -130 0 0 {name=l150 lab=awoken}
C {devices/lab_pin.sym} 70 -160 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 50 -40 0 0 {name=MH1N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -70 0 0 {name=l152 lab=awoken}
C {devices/lab_pin.sym} 30 -40 0 0 {name=l153 lab=sleep}
C {devices/lab_pin.sym} 70 -10 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 70 -40 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -160 0 0 {name=MH2P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -190 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 230 -160 0 0 {name=l157 lab=awoken}
C {devices/lab_pin.sym} 270 -130 0 0 {name=l158 lab=hold}
C {devices/lab_pin.sym} 270 -160 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -40 0 0 {name=MH2N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -70 0 0 {name=l160 lab=hold}
C {devices/lab_pin.sym} 230 -40 0 0 {name=l161 lab=awoken}
C {devices/lab_pin.sym} 270 -10 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 270 -40 0 0 {name=l163 lab=vss}
T {local copy of sleep for the stack's gates, so that MR1P in the start-up does not also charge their 0.7 pF. L = 1 keeps the leakage small while off.} 0 40 0 0 0.2 0.2 {}
