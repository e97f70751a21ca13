v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -440 -820 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -790 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -440 -760 0 0 {name=p3 lab=pgate}
C {devices/iopin.sym} -440 -730 0 0 {name=p4 lab=pcasc}
C {devices/iopin.sym} -440 -700 0 0 {name=p5 lab=pdiode}
C {devices/ipin.sym} -440 -670 0 0 {name=p6 lab=awake}
C {devices/ipin.sym} -440 -640 0 0 {name=p7 lab=sleep}
C {devices/iopin.sym} -440 -610 0 0 {name=p8 lab=c}

T {NMOS CASCODE ON MN1} 640 -380 0 0 0.3 0.3 {}
T {One unit wide. At MN0's current density it would carry exactly I0/3 at low current,
which sets the loop gain to one there and leaves the core creeping at a few nA.} 740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MNC1 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l33 lab=pdiode}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l36 lab=vss}

T {PCASC BIAS} 1140 -720 0 0 0.3 0.3 {}
T {long narrow diode splits the headroom between unit and cascode at ff, 85 C, 1.62 V} 1180 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -600 0 0 {name=MPB L=5 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -630 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l38 lab=pcasc}
C {devices/lab_pin.sym} 1160 -570 0 0 {name=l39 lab=pcasc}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l40 lab=vdd}
T {gate on A, at the density of the MN0 units, sinks about I0/6 from the diode} 1180 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=MNB L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 0 {name=l41 lab=pcasc}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l44 lab=vss}

T {NMOS PAIR, N = 8} -20 -200 0 0 0.3 0.3 {}
T {nine equal units, wide enough to hold MN0 near IC 0.07, where its square-root term bends VPTAT by under 1.6 mV from its chord} -20 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN0 L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l45 lab=b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l46 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1A L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l49 lab=d1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 -100 0 0 {name=MN1B L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -130 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN1C L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l57 lab=d1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l58 lab=b}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 -100 0 0 {name=MN1D L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -130 0 0 {name=l61 lab=d1}
C {devices/lab_pin.sym} 630 -100 0 0 {name=l62 lab=b}
C {devices/lab_pin.sym} 670 -70 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 670 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN1E L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l65 lab=d1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l66 lab=b}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MN1F L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -130 0 0 {name=l69 lab=d1}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l70 lab=b}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN1G L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l73 lab=d1}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MN1H L=1 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l78 lab=b}
C {devices/lab_pin.sym} 1270 -70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1270 -100 0 0 {name=l80 lab=vss}

T {RC, C TO A, 20 SEGMENTS} -460 -640 0 0 0.3 0.3 {}
T {MN1 VDS near 8 VT at every corner} -460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -540 0 0 {name=RC1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -570 0 0 {name=l81 lab=c}
C {devices/lab_pin.sym} -420 -540 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -480 0 0 {name=RC2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -510 0 0 {name=l83 lab=rc1}
C {devices/lab_pin.sym} -420 -480 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -420 0 0 {name=RC3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -450 0 0 {name=l85 lab=rc2}
C {devices/lab_pin.sym} -420 -420 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -360 0 0 {name=RC4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -390 0 0 {name=l87 lab=rc3}
C {devices/lab_pin.sym} -420 -360 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -300 0 0 {name=RC5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l89 lab=rc4}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -240 0 0 {name=RC6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l91 lab=rc5}
C {devices/lab_pin.sym} -420 -240 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -180 0 0 {name=RC7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -210 0 0 {name=l93 lab=rc6}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -120 0 0 {name=RC8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -150 0 0 {name=l95 lab=rc7}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -60 0 0 {name=RC9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l97 lab=rc8}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=RC10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l99 lab=rc9}
C {devices/lab_pin.sym} -420 0 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} -400 30 0 0 {name=l101 lab=rc10}
C {sky130_fd_pr/res_high_po.sym} -300 -540 0 0 {name=RC11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l102 lab=rc10}
C {devices/lab_pin.sym} -320 -540 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -480 0 0 {name=RC12 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -510 0 0 {name=l104 lab=rc11}
C {devices/lab_pin.sym} -320 -480 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -420 0 0 {name=RC13 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -450 0 0 {name=l106 lab=rc12}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -360 0 0 {name=RC14 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l108 lab=rc13}
C {devices/lab_pin.sym} -320 -360 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=RC15 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l110 lab=rc14}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -240 0 0 {name=RC16 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l112 lab=rc15}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -180 0 0 {name=RC17 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l114 lab=rc16}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -120 0 0 {name=RC18 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l116 lab=rc17}
C {devices/lab_pin.sym} -320 -120 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -60 0 0 {name=RC19 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l118 lab=rc18}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=RC20 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l120 lab=rc19}
C {devices/lab_pin.sym} -320 0 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} -300 30 0 0 {name=l122 lab=a}

T {R1, A TO B, 12 SEGMENTS} -220 -640 0 0 0.3 0.3 {}
T {I0 = n*VT*ln(24)/R1, about 1 uA at 27 C} -220 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 -540 0 0 {name=R1A W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -570 0 0 {name=l123 lab=a}
C {devices/lab_pin.sym} -180 -540 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -480 0 0 {name=R1B W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -510 0 0 {name=l125 lab=ra1}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -420 0 0 {name=R1C W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -450 0 0 {name=l127 lab=ra2}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -360 0 0 {name=R1D W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -390 0 0 {name=l129 lab=ra3}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -300 0 0 {name=R1E W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -330 0 0 {name=l131 lab=ra4}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -240 0 0 {name=R1F W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -270 0 0 {name=l133 lab=ra5}
C {devices/lab_pin.sym} -180 -240 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -180 0 0 {name=R1G W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -210 0 0 {name=l135 lab=ra6}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -120 0 0 {name=R1H W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -150 0 0 {name=l137 lab=ra7}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -60 0 0 {name=R1I W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -90 0 0 {name=l139 lab=ra8}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 0 0 0 {name=R1J W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l141 lab=ra9}
C {devices/lab_pin.sym} -180 0 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 60 0 0 {name=R1K W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 30 0 0 {name=l143 lab=ra10}
C {devices/lab_pin.sym} -180 60 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 120 0 0 {name=R1L W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 90 0 0 {name=l145 lab=ra11}
C {devices/lab_pin.sym} -180 120 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} -160 150 0 0 {name=l147 lab=b}

T {PGATE COMPENSATION} 1340 -420 0 0 0.3 0.3 {}
T {The loop through B, A and pgate has three poles within a decade and a gain of 2.2.
One 44 x 44 um cap and the gates of the ten mirror units make pgate dominant.} 1340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -300 0 0 {name=CPG1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l160 lab=pgate}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l161 lab=vdd}

T {OFF SWITCHES} 1340 -880 0 0 0.3 0.3 {}
T {Regular VT and L = 0.5: each leaks a few pA into its node when on at ff, 85 C, against 1 uA in the core.} 1340 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -760 0 0 {name=MSG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -790 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l165 lab=awake}
C {devices/lab_pin.sym} 1380 -730 0 0 {name=l166 lab=pgate}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l167 lab=vdd}
T {pgate to vdd while off} 1400 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -760 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -790 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1540 -760 0 0 {name=l169 lab=awake}
C {devices/lab_pin.sym} 1580 -730 0 0 {name=l170 lab=pcasc}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l171 lab=vdd}
T {pcasc to vdd while off} 1600 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -580 0 0 {name=MSC L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -610 0 0 {name=l172 lab=c}
C {devices/lab_pin.sym} 1340 -580 0 0 {name=l173 lab=sleep}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l175 lab=vss}
T {MNc1 gate to vss} 1400 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -580 0 0 {name=MSB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -610 0 0 {name=l176 lab=b}
C {devices/lab_pin.sym} 1540 -580 0 0 {name=l177 lab=sleep}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1580 -580 0 0 {name=l179 lab=vss}
T {MN1 gates to vss; a lies between b and c} 1600 -630 0 0 0.2 0.2 {}
