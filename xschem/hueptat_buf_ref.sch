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
C {devices/ipin.sym} -600 -190 0 0 {name=p7 lab=awake}
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=sleep}
C {devices/ipin.sym} -600 -130 0 0 {name=p9 lab=charging}
C {devices/ipin.sym} -600 -100 0 0 {name=p10 lab=filtering}
T {NMOS BIAS} -360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=MB
L=12
W=6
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
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {one mirror unit, W = 6, L = 12 as in the mirror array} -260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MN
L=4
W=4
nf=2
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
C {devices/lab_pin.sym} -280 -130 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {two fingers, so that 11 and 22 fingers
give 2 uA and 4.1 uA. L=4 limits DIBL at out.} -460 -40 0 0 0.2 0.2 {}
T {INPUT STAGE} -140 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 30 60 0 0 {name=MT
L=4
W=22
nf=11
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
C {devices/lab_pin.sym} 50 30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 50 90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10 60 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 50 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, eleven MN fingers (2 uA)} 90 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -60 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l13 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak inversion for gm, L=2 for matching} -100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -60 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -90 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l19 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M2} 190 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -220 0 0 {name=M3
L=4
W=32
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
C {devices/lab_pin.sym} -80 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l22 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l23 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {lvt load keeps dl above VIN - VTN at 1.62 V.
W = 32, L = 4, since the load sets most of the offset.} -420 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -220 0 0 {name=M4
L=4
W=32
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
C {devices/lab_pin.sym} 170 -250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -190 0 1 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 130 -220 0 0 {name=l27 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 170 -220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to M3} 190 -260 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 440 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -220 0 0 {name=M6
L=2
W=64
nf=16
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
C {devices/lab_pin.sym} 520 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {driver, four times the load's W/L. Vdsat 0.11 V at ff, 85 C, 1.62 V with out at 1.25 V.
L=2 halves its output conductance, which sets the line shift.} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M7
L=4
W=44
nf=22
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
C {devices/lab_pin.sym} 520 30 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 90 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 60 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 60 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sink, 22 MN fingers (4.1 uA), at least twice the tail} 560 70 0 0 0.2 0.2 {}
T {COMPENSATION} 280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 330 -200 0 0 {name=RZ
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 330 -230 0 1 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 330 -170 0 1 {name=l38 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {about 52 kOhm, above 1/gm(M6) so the
zero sits in the left half plane} 350 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -60 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 -90 0 1 {name=l40 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 330 -30 0 1 {name=l41 sig_type=std_logic lab=out}
T {1.8 pF. Bottom plate on out,
the low-impedance side.} 350 -110 0 0 0.2 0.2 {}

T {OFF SWITCHES} 680 -420 0 0 0.3 0.3 {}
T {Regular VT and L = 0.5, a few pA when on. x at vdd turns the driver M6 off. Left alone, x keeps its running level long after en falls, and M6 then drives about 80 uA into MSO.} 680 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MSX L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l51 lab=awake}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l52 lab=x}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l53 lab=vdd}
T {M6 gate to vdd} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MSN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l55 lab=sleep}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l57 lab=vss}
T {tail and sink gates to vss} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l59 lab=sleep}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l61 lab=vss}
T {output to vss} 1140 -350 0 0 0.2 0.2 {}

T {INPUT FILTER} 1500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -300 0 0 {name=CF model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l62 lab=filter}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l63 lab=vss}
T {4 pF, band-limits the branch and core noise to about 55 kHz. The reading weighs VREF noise by VPTAT/VREF, about 0.45, so this filter is smaller than the VPTAT one and settles the wake-up sooner.} 1560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MFI L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=l64 lab=in}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l65 lab=charging}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l66 lab=filter}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l67 lab=vdd}
T {filter to the input once settled, PMOS for vbg at 1.2 V, about 2.3 kOhm} 1550 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -20 0 0 {name=MFO L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l68 lab=out}
C {devices/lab_pin.sym} 1480 -20 0 0 {name=l69 lab=filtering}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l70 lab=filter}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l71 lab=vdd}
T {filter to the output while off and waking, so the follower charges it instead of R2 and Q1} 1550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MFIN L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -190 0 0 {name=l72 lab=in}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l73 lab=filtering}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l74 lab=filter}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l75 lab=vss}
T {NMOS half of the input switch, so that a low vbg reaches the filter too} 1750 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -20 0 0 {name=MFON L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l77 lab=charging}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l78 lab=filter}
C {devices/lab_pin.sym} 1720 -20 0 0 {name=l79 lab=vss}
T {NMOS half of the output switch. A PMOS alone cannot pass the 0 V of the output held off.} 1750 -70 0 0 0.2 0.2 {}
