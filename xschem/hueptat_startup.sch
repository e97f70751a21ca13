v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -440 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -510 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -440 -480 0 0 {name=p3 lab=pgate}
C {devices/iopin.sym} -440 -450 0 0 {name=p4 lab=pcasc}
C {devices/opin.sym} -440 -420 0 0 {name=p5 lab=ok}
C {devices/ipin.sym} -440 -390 0 0 {name=p6 lab=en}
C {devices/opin.sym} -440 -360 0 0 {name=p7 lab=awake}
C {devices/opin.sym} -440 -330 0 0 {name=p8 lab=sleep}

T {SENSE COPY} -60 -500 0 0 0.3 0.3 {}
T {mirror unit, conducts only when the core does} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPS L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=smid}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {cascode on pcasc, so a dead pcasc also reads as zero} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=MCS L=4 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l5 lab=smid}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=pcasc}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 lab=sense}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l8 lab=vdd}

T {PULL-DOWN} -60 -170 0 0 0.3 0.3 {}
T {A gate-at-vdd chain sets about 0.1 uA in a wide diode, copied 1:8 onto the sense node.
The copy is flat above 0.1 V and pulls a stopped core's sense node down within 0.12 ms at every corner.} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNPD L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l12 lab=vss}
T {eight times the copy} -160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=MNRD L=20 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 30 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} -120 60 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -80 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -80 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 60 0 0 {name=CSENSE model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 120 90 0 0 {name=l18 lab=vss}
T {holds the sense node low while vdd ramps} 140 50 0 0 0.2 0.2 {}

T {REFERENCE CHAIN} -460 -170 0 0 0.3 0.3 {}
T {ten segments of W=0.6 L=20, gates on awake, so the chain stops while off} -460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=MNR1 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l52 lab=awake}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l53 lab=r1}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 20 0 0 {name=MNR2 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -10 0 0 {name=l55 lab=r1}
C {devices/lab_pin.sym} -420 20 0 0 {name=l56 lab=awake}
C {devices/lab_pin.sym} -380 50 0 0 {name=l57 lab=r2}
C {devices/lab_pin.sym} -380 20 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNR3 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l59 lab=r2}
C {devices/lab_pin.sym} -420 100 0 0 {name=l60 lab=awake}
C {devices/lab_pin.sym} -380 130 0 0 {name=l61 lab=r3}
C {devices/lab_pin.sym} -380 100 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 180 0 0 {name=MNR4 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 150 0 0 {name=l63 lab=r3}
C {devices/lab_pin.sym} -420 180 0 0 {name=l64 lab=awake}
C {devices/lab_pin.sym} -380 210 0 0 {name=l65 lab=r4}
C {devices/lab_pin.sym} -380 180 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 260 0 0 {name=MNR5 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 230 0 0 {name=l67 lab=r4}
C {devices/lab_pin.sym} -420 260 0 0 {name=l68 lab=awake}
C {devices/lab_pin.sym} -380 290 0 0 {name=l69 lab=r5}
C {devices/lab_pin.sym} -380 260 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 -60 0 0 {name=MNR6 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l71 lab=r5}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l72 lab=awake}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l73 lab=r6}
C {devices/lab_pin.sym} -240 -60 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 20 0 0 {name=MNR7 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -10 0 0 {name=l75 lab=r6}
C {devices/lab_pin.sym} -280 20 0 0 {name=l76 lab=awake}
C {devices/lab_pin.sym} -240 50 0 0 {name=l77 lab=r7}
C {devices/lab_pin.sym} -240 20 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 100 0 0 {name=MNR8 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 70 0 0 {name=l79 lab=r7}
C {devices/lab_pin.sym} -280 100 0 0 {name=l80 lab=awake}
C {devices/lab_pin.sym} -240 130 0 0 {name=l81 lab=r8}
C {devices/lab_pin.sym} -240 100 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 180 0 0 {name=MNR9 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 150 0 0 {name=l83 lab=r8}
C {devices/lab_pin.sym} -280 180 0 0 {name=l84 lab=awake}
C {devices/lab_pin.sym} -240 210 0 0 {name=l85 lab=r9}
C {devices/lab_pin.sym} -240 180 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 260 0 0 {name=MNR10 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 230 0 0 {name=l87 lab=r9}
C {devices/lab_pin.sym} -280 260 0 0 {name=l88 lab=awake}
C {devices/lab_pin.sym} -240 290 0 0 {name=l89 lab=pbias}
C {devices/lab_pin.sym} -240 260 0 0 {name=l90 lab=vss}

T {INVERTERS} 400 -500 0 0 0.3 0.3 {}
T {minimum logic, L = 0.35. MI1 drives the kick, MI3 and MI2 buffer ok.} 400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MI1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 lab=sense}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l23 lab=kick}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MI1N L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l25 lab=kick}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l26 lab=sense}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MI2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 lab=okb}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l31 lab=ok}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MI2N L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l33 lab=ok}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l34 lab=okb}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l36 lab=vss}

T {KICK} 400 -170 0 0 0.3 0.3 {}
T {Both bias lines are pulled low. A kick on pgate alone leaves a dead state with pcasc at vdd.} 400 -140 0 0 0.2 0.2 {}
T {L = 1 keeps the released leakage in the pA range} 440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MKG L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l37 lab=pgate}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l38 lab=kick}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l39 lab=kicksrc}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MKC L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l41 lab=pcasc}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l42 lab=kick}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l43 lab=kicksrc}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l44 lab=vss}

T {OK SENSE} 800 -500 0 0 0.3 0.3 {}
T {A second copy against a pull-down four times MNPD, so ok rises only once the core carries
about four times the current that releases the kick. A slow ramp near 1 V then leaves ok low
while the core regenerates.} 800 -470 0 0 0.2 0.2 {}
T {one core mirror unit, as MPS} 840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MPO L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l92 lab=pgate}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l93 lab=okmid}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l94 lab=vdd}
T {cascode on pcasc, as MCS, so a dead pcasc keeps ok low} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -280 0 0 {name=MCO L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l95 lab=okmid}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l96 lab=pcasc}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l97 lab=oksense}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l98 lab=vdd}
T {W = 4, four times MNPD on the same pbias} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MNPO L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l99 lab=oksense}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l100 lab=pbias}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MI3P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l104 lab=oksense}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l105 lab=okb}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MI3N L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l107 lab=okb}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l108 lab=oksense}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l110 lab=vss}

T {EN RECEIVER} 1200 -500 0 0 0.3 0.3 {}
T {en may come from a 1.62 V logic rail, 0.36 V off vdd at 1.98 V, or float, so every off switch is driven from this pair on vdd.} 1200 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MR1P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l113 lab=sleep}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l114 lab=vdd}
T {narrow and long, so en at vdd - 0.36 V draws only nA here} 1240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MR1N L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l115 lab=sleep}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l118 lab=vss}
T {minimum logic device, stronger than MR1P} 1240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MR2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l120 lab=sleep}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l121 lab=awake}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l122 lab=vdd}
T {drives the chain gates and the pull-ups, about 1 pF} 1440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MR2N L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l123 lab=awake}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l124 lab=sleep}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l126 lab=vss}
T {minimum logic device} 1440 -290 0 0 0.2 0.2 {}
T {EN KEEPER} 1600 -540 0 0 0.3 0.3 {}
T {weak, 28 uA on at typical, a small share of a logic driver: holds an open en at vss while sleep is high, and is off, drawing only leakage, while en is driven high.} 1640 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MEK L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l127 lab=en}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l128 lab=sleep}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l130 lab=vss}
T {gate at vss, leakage only: pulls an open en toward vss while the supply ramps and the keeper has no gate drive yet, and draws pA from a driver holding en high} 1640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=MEL L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l131 lab=en}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l134 lab=vss}

T {OFF SWITCHES} 1200 -170 0 0 0.3 0.3 {}
T {Sense and the ok sense node are held low while off, so the kick fires at once on waking and ok reads low.} 1200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MSS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l143 lab=sense}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l144 lab=sleep}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l147 lab=oksense}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l148 lab=sleep}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MSK L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l151 lab=kicksrc}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l152 lab=awake}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l154 lab=vss}
T {under both kick devices, cuts them while off; seven times the kick W/L} 1440 -110 0 0 0.2 0.2 {}
