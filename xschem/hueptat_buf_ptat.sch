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
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=charging}
C {devices/ipin.sym} -600 -130 0 0 {name=p9 lab=filtering}
T {INPUT STAGE} -140 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MT
L=12
W=36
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
T {tail, six mirror units (2 uA), each W = 6, L = 12 as in the mirror array} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -180 0 0 {name=M1
L=6
W=48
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
in saturation at 0.8 V input. W = 48, L = 6 holds the
offset near 1 mV rms, which the filter keeps at its release.} -340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -180 0 0 {name=M2
L=6
W=48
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
L=12
W=72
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
T {pull-up, twelve mirror units (4 uA) of W = 6, L = 12. Twice the tail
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -300 0 0 {name=CF model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l74 lab=filter}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l75 lab=vss}
T {6 pF against the 0.54 MOhm of the branch, band-limits the branch and core noise to about 50 kHz. 8 pF was quieter but slowed the wake-up.} 1360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=MFI L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l76 lab=filter}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l77 lab=filtering}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l78 lab=in}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l79 lab=vss}
T {filter to the input once settled, about 1.2 kOhm at 0.66 V, so its zero and noise lie past the buffer's band} 1350 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MFO L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l80 lab=filter}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l81 lab=charging}
C {devices/lab_pin.sym} 1320 10 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l83 lab=vss}
T {filter to the output while off and waking, so the follower charges it instead of R3} 1350 -70 0 0 0.2 0.2 {}

