v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -370 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -310 0 0 {name=p3 lab=pgate}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -600 -250 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -600 -220 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -600 -190 0 0 {name=p7 lab=sleep}
T {INPUT STAGE} -140 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MT
L=4
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail, six mirror units (2 uA)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -180 0 0 {name=M1
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l6 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l7 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak inversion for gm, lvt keeps the tail
in saturation at 0.8 V input. L=2 for matching.} -340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -180 0 0 {name=M2
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -210 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 130 -180 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {matched to M1} 190 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=M3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l13 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l14 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l15 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror load, W/L 2 keeps VGS low
for pair headroom at 0.3 V input. L=2 for matching.} -340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -40 0 0 {name=M4
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -70 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 170 -10 0 1 {name=l18 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 130 -40 0 0 {name=l19 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M3} 190 -30 0 0 0.2 0.2 {}
T {LOAD DEGENERATION} -340 60 0 0 0.3 0.3 {}
T {About 95 kOhm under each mirror load. The load's noise current dominated the sampled
reading noise, and the 0.1 V drop still leaves the pair in saturation at 0.43 V input.} -340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 180 0 0 {name=RS3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 150 0 1 {name=l60 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -80 210 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 180 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 170 180 0 0 {name=RS4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 170 150 0 1 {name=l63 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 170 210 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 180 0 0 {name=l65 sig_type=std_logic lab=vss}
T {matched to RS3} 190 170 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 440 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M7
L=4
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pull-up, twelve mirror units (4 uA). Twice the tail
so the output still climbs while Cc takes the tail.} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=M6
L=2
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {four M3 fingers for 4 uA, so x rests
at VGS(M3) and the offset stays small} 560 -30 0 0 0.2 0.2 {}
T {COMPENSATION} 280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 330 -200 0 0 {name=RZ
W=0.35
L=19
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 330 -230 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 330 -170 0 1 {name=l30 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {about 20 kOhm, puts the zero in
the left half plane past the UGF} 350 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -60 0 0 {name=CC model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 -90 0 1 {name=l32 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 330 -30 0 1 {name=l33 sig_type=std_logic lab=out}
T {2.8 pF. The first stage's noise on the sampling capacitor falls with Cc.
Bottom plate on out, the low-impedance side.} 350 -110 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 680 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 700 -120 0 0 {name=Cwire_out m=1 value=5f}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 -120 0 0 {name=Cwire_x m=1 value=2f}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l36 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 -120 0 0 {name=Cwire_cz m=1 value=2f}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l38 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/capa.sym} 940 -120 0 0 {name=Cwire_in m=1 value=2f}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l40 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l41 sig_type=std_logic lab=vss}

T {OFF SWITCHES} 680 -420 0 0 0.3 0.3 {}
T {Regular VT and L = 0.5, a few pA when on. x low turns M6 off, and out is held at vss.} 680 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MSX L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l66 lab=x}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l67 lab=sleep}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l69 lab=vss}
T {M6 gate to vss} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l70 lab=out}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l71 lab=sleep}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l73 lab=vss}
T {output to vss} 940 -350 0 0 0.2 0.2 {}

T {INPUT FILTER} 1300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -300 0 0 {name=CF model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l74 lab=filter}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l75 lab=vss}
T {8 pF against the 0.54 MOhm of the branch, band-limits the branch and core noise to about 35 kHz.} 1360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=MFI L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l76 lab=filter}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l77 lab=filtering}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l78 lab=in}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l79 lab=vss}
T {filter to the input once settled, about 1 kOhm at 0.66 V, so its zero and noise lie past the buffer's band} 1350 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MFO L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l80 lab=filter}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l81 lab=charging}
C {devices/lab_pin.sym} 1320 10 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l83 lab=vss}
T {filter to the output while off and waking, so the follower charges it instead of R3} 1350 -70 0 0 0.2 0.2 {}
T {WAKE TIMER} 2000 -420 0 0 0.3 0.3 {}
T {While off, and until the timing node crosses the first inverter 10 to 13 us after en rises, the filter hangs on the output.} 2000 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MW1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l85 lab=hold}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l86 lab=wait1}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l87 lab=vdd}
T {ten long devices from vdd, 26 to 81 nA over the corners, off while hold is high. A mirror unit on pgate would end the wait within 1 us, because the kick raises its current tenfold.} 2000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -300 0 0 {name=MW2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -330 0 0 {name=l88 lab=wait1}
C {devices/lab_pin.sym} 2100 -300 0 0 {name=l89 lab=hold}
C {devices/lab_pin.sym} 2140 -270 0 0 {name=l90 lab=wait2}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 0 {name=MW3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -330 0 0 {name=l92 lab=wait2}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l93 lab=hold}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=l94 lab=wait3}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -300 0 0 {name=MW4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l96 lab=wait3}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l97 lab=hold}
C {devices/lab_pin.sym} 2380 -270 0 0 {name=l98 lab=wait4}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -300 0 0 {name=MW5 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l100 lab=wait4}
C {devices/lab_pin.sym} 2460 -300 0 0 {name=l101 lab=hold}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l102 lab=wait5}
C {devices/lab_pin.sym} 2500 -300 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MW6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l104 lab=wait5}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l105 lab=hold}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l106 lab=wait6}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=MW7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -330 0 0 {name=l108 lab=wait6}
C {devices/lab_pin.sym} 2700 -300 0 0 {name=l109 lab=hold}
C {devices/lab_pin.sym} 2740 -270 0 0 {name=l110 lab=wait7}
C {devices/lab_pin.sym} 2740 -300 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -300 0 0 {name=MW8 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -330 0 0 {name=l112 lab=wait7}
C {devices/lab_pin.sym} 2820 -300 0 0 {name=l113 lab=hold}
C {devices/lab_pin.sym} 2860 -270 0 0 {name=l114 lab=wait8}
C {devices/lab_pin.sym} 2860 -300 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -300 0 0 {name=MW9 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -330 0 0 {name=l116 lab=wait8}
C {devices/lab_pin.sym} 2940 -300 0 0 {name=l117 lab=hold}
C {devices/lab_pin.sym} 2980 -270 0 0 {name=l118 lab=wait9}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -300 0 0 {name=MW10 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -330 0 0 {name=l120 lab=wait9}
C {devices/lab_pin.sym} 3060 -300 0 0 {name=l121 lab=hold}
C {devices/lab_pin.sym} 3100 -270 0 0 {name=l122 lab=timer}
C {devices/lab_pin.sym} 3100 -300 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=MWR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l124 lab=timer}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l125 lab=sleep}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l127 lab=vss}
T {empties the timing node while off} 2050 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -140 0 0 {name=MWC L=14 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 2280 -140 0 0 {name=l129 lab=timer}
C {devices/lab_pin.sym} 2320 -110 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2320 -140 0 0 {name=l131 lab=vss}
T {gate capacitor, about 1 pF inverted. It stays depleted below VT, which evens the wait over the corners.} 2350 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -160 0 0 {name=MI1P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -190 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2680 -160 0 0 {name=l133 lab=timer}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l134 lab=charging}
C {devices/lab_pin.sym} 2720 -160 0 0 {name=l135 lab=vdd}
T {first inverter. Its threshold, 0.66 V at slow_cold to 1.03 V at fast_hot, follows vdd as the charging current does.} 2750 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -40 0 0 {name=MI1N L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l136 lab=charging}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l137 lab=timer}
C {devices/lab_pin.sym} 2720 -10 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l139 lab=vss}
T {L = 4 limits the current while the timing node crosses} 2750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -160 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l141 lab=charging}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l142 lab=filtering}
C {devices/lab_pin.sym} 3020 -160 0 0 {name=l143 lab=vdd}
T {second inverter for the other switch phase. L = 1, because a short PMOS here leaked 37 nA at fast_hot while off.} 3050 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -40 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l144 lab=filtering}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l145 lab=charging}
C {devices/lab_pin.sym} 3020 -10 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 3020 -40 0 0 {name=l147 lab=vss}
T {matched to MI2P} 3050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MH1P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l149 lab=sleep}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l150 lab=awoken}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MH1N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l152 lab=awoken}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l153 lab=sleep}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MH2P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -190 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l157 lab=awoken}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l158 lab=hold}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=MH2N L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l160 lab=hold}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l161 lab=awoken}
C {devices/lab_pin.sym} 1720 -10 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l163 lab=vss}
T {local copy of sleep for the stack's gates, so that MR1P in the start-up does not also charge their 0.7 pF. L = 1 keeps the leakage small while off.} 1450 40 0 0 0.2 0.2 {}
