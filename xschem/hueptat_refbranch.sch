v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -120 0 1 {name=p3 lab=pgate}
C {devices/ipin.sym} -600 -80 0 1 {name=p4 lab=pcasc}
C {devices/opin.sym} -600 -40 0 0 {name=p5 lab=vbg}
C {devices/ipin.sym} -600 0 0 1 {name=p6 lab=sleep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP2A L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit, equal to MP1} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MC2A L=4 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {long cascode, holds I2 within 0.2% at 0.2 V headroom} 90 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP2B L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit} 290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MC2B L=4 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l14 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l15 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {cascode} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP2C L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l17 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {unit} 490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MC2C L=4 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l22 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l23 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode} 490 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2_1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 200 0 0 {name=R2_2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 170 0 1 {name=l28 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 140 230 0 1 {name=l29 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 120 200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 200 0 0 {name=R2_3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 170 0 1 {name=l31 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 280 230 0 1 {name=l32 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 260 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 200 0 0 {name=R2_4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l34 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 400 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=R2_5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 170 0 1 {name=l37 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 560 230 0 1 {name=l38 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 540 200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R2_6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l40 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 700 230 0 1 {name=l41 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=R2_7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 170 0 1 {name=l43 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 840 230 0 1 {name=l44 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 820 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R2_8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l46 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 960 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=R2_9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l49 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l50 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=R2_10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 1 {name=l52 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 0 370 0 1 {name=l53 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} -20 340 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 340 0 0 {name=R2_11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 310 0 1 {name=l55 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 140 370 0 1 {name=l56 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 120 340 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 340 0 0 {name=R2_12 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 310 0 1 {name=l58 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 280 370 0 1 {name=l59 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 260 340 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 340 0 0 {name=R2_13 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 310 0 1 {name=l61 sig_type=std_logic lab=r2_12}
C {devices/lab_pin.sym} 420 370 0 1 {name=l62 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 400 340 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 340 0 0 {name=R2_14 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 310 0 1 {name=l64 sig_type=std_logic lab=r2_13}
C {devices/lab_pin.sym} 560 370 0 1 {name=l65 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} 540 340 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 340 0 0 {name=R2_15 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 310 0 1 {name=l67 sig_type=std_logic lab=r2_14}
C {devices/lab_pin.sym} 700 370 0 1 {name=l68 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 680 340 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 340 0 0 {name=R2_16 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 310 0 1 {name=l70 sig_type=std_logic lab=r2_15}
C {devices/lab_pin.sym} 840 370 0 1 {name=l71 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 820 340 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 340 0 0 {name=R2_17 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 310 0 1 {name=l73 sig_type=std_logic lab=r2_16}
C {devices/lab_pin.sym} 980 370 0 1 {name=l74 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 960 340 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 340 0 0 {name=R2_18 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l76 sig_type=std_logic lab=r2_17}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l77 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R2_19 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l79 sig_type=std_logic lab=r2_18}
C {devices/lab_pin.sym} 0 510 0 1 {name=l80 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} -20 480 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 480 0 0 {name=R2_20 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 450 0 1 {name=l82 sig_type=std_logic lab=r2_19}
C {devices/lab_pin.sym} 140 510 0 1 {name=l83 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 120 480 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 480 0 0 {name=R2_21 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 450 0 1 {name=l85 sig_type=std_logic lab=r2_20}
C {devices/lab_pin.sym} 280 510 0 1 {name=l86 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} 260 480 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 480 0 0 {name=R2_22 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l88 sig_type=std_logic lab=r2_21}
C {devices/lab_pin.sym} 420 510 0 1 {name=l89 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 400 480 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 480 0 0 {name=R2_23 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 450 0 1 {name=l91 sig_type=std_logic lab=r2_22}
C {devices/lab_pin.sym} 560 510 0 1 {name=l92 sig_type=std_logic lab=r2_23}
C {devices/lab_pin.sym} 540 480 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R2_24 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 1 {name=l94 sig_type=std_logic lab=r2_23}
C {devices/lab_pin.sym} 700 510 0 1 {name=l95 sig_type=std_logic lab=r2_24}
C {devices/lab_pin.sym} 680 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=R2_25 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 450 0 1 {name=l97 sig_type=std_logic lab=r2_24}
C {devices/lab_pin.sym} 840 510 0 1 {name=l98 sig_type=std_logic lab=r2_25}
C {devices/lab_pin.sym} 820 480 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 480 0 0 {name=R2_26 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 450 0 1 {name=l100 sig_type=std_logic lab=r2_25}
C {devices/lab_pin.sym} 980 510 0 1 {name=l101 sig_type=std_logic lab=r2_26}
C {devices/lab_pin.sym} 960 480 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 480 0 0 {name=R2_27 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l103 sig_type=std_logic lab=r2_26}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l104 sig_type=std_logic lab=r2_27}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=R2_28 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 590 0 1 {name=l106 sig_type=std_logic lab=r2_27}
C {devices/lab_pin.sym} 0 650 0 1 {name=l107 sig_type=std_logic lab=r2_28}
C {devices/lab_pin.sym} -20 620 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 620 0 0 {name=R2_29 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 590 0 1 {name=l109 sig_type=std_logic lab=r2_28}
C {devices/lab_pin.sym} 140 650 0 1 {name=l110 sig_type=std_logic lab=r2_29}
C {devices/lab_pin.sym} 120 620 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 620 0 0 {name=R2_30 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 590 0 1 {name=l112 sig_type=std_logic lab=r2_29}
C {devices/lab_pin.sym} 280 650 0 1 {name=l113 sig_type=std_logic lab=r2_30}
C {devices/lab_pin.sym} 260 620 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 620 0 0 {name=R2_31 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 590 0 1 {name=l115 sig_type=std_logic lab=r2_30}
C {devices/lab_pin.sym} 420 650 0 1 {name=l116 sig_type=std_logic lab=r2_31}
C {devices/lab_pin.sym} 400 620 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 620 0 0 {name=R2_32 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 590 0 1 {name=l118 sig_type=std_logic lab=r2_31}
C {devices/lab_pin.sym} 560 650 0 1 {name=l119 sig_type=std_logic lab=r2_32}
C {devices/lab_pin.sym} 540 620 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 620 0 0 {name=R2_33 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 590 0 1 {name=l121 sig_type=std_logic lab=r2_32}
C {devices/lab_pin.sym} 700 650 0 1 {name=l122 sig_type=std_logic lab=r2_33}
C {devices/lab_pin.sym} 680 620 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 620 0 0 {name=R2_34 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 590 0 1 {name=l124 sig_type=std_logic lab=r2_33}
C {devices/lab_pin.sym} 840 650 0 1 {name=l125 sig_type=std_logic lab=r2_34}
C {devices/lab_pin.sym} 820 620 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 620 0 0 {name=R2_35 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 590 0 1 {name=l127 sig_type=std_logic lab=r2_34}
C {devices/lab_pin.sym} 980 650 0 1 {name=l128 sig_type=std_logic lab=r2_35}
C {devices/lab_pin.sym} 960 620 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 620 0 0 {name=R2_36 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l130 sig_type=std_logic lab=r2_35}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l131 sig_type=std_logic lab=r2_36}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 760 0 0 {name=R2_37 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 730 0 1 {name=l133 sig_type=std_logic lab=r2_36}
C {devices/lab_pin.sym} 0 790 0 1 {name=l134 sig_type=std_logic lab=r2_37}
C {devices/lab_pin.sym} -20 760 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 760 0 0 {name=R2_38 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 730 0 1 {name=l136 sig_type=std_logic lab=r2_37}
C {devices/lab_pin.sym} 140 790 0 1 {name=l137 sig_type=std_logic lab=r2_38}
C {devices/lab_pin.sym} 120 760 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 760 0 0 {name=R2_39 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 730 0 1 {name=l139 sig_type=std_logic lab=r2_38}
C {devices/lab_pin.sym} 280 790 0 1 {name=l140 sig_type=std_logic lab=r2_39}
C {devices/lab_pin.sym} 260 760 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 760 0 0 {name=R2_40 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l142 sig_type=std_logic lab=r2_39}
C {devices/lab_pin.sym} 420 790 0 1 {name=l143 sig_type=std_logic lab=r2_40}
C {devices/lab_pin.sym} 400 760 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 760 0 0 {name=R2_41 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 730 0 1 {name=l145 sig_type=std_logic lab=r2_40}
C {devices/lab_pin.sym} 560 790 0 1 {name=l146 sig_type=std_logic lab=r2_41}
C {devices/lab_pin.sym} 540 760 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 760 0 0 {name=R2_42 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 730 0 1 {name=l148 sig_type=std_logic lab=r2_41}
C {devices/lab_pin.sym} 700 790 0 1 {name=l149 sig_type=std_logic lab=r2_42}
C {devices/lab_pin.sym} 680 760 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 760 0 0 {name=R2_43 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 730 0 1 {name=l151 sig_type=std_logic lab=r2_42}
C {devices/lab_pin.sym} 840 790 0 1 {name=l152 sig_type=std_logic lab=r2_43}
C {devices/lab_pin.sym} 820 760 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 760 0 0 {name=R2_44 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 730 0 1 {name=l154 sig_type=std_logic lab=r2_43}
C {devices/lab_pin.sym} 980 790 0 1 {name=l155 sig_type=std_logic lab=r2_44}
C {devices/lab_pin.sym} 960 760 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 760 0 0 {name=R2_45 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l157 sig_type=std_logic lab=r2_44}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l158 sig_type=std_logic lab=r2_45}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R2_46 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l160 sig_type=std_logic lab=r2_45}
C {devices/lab_pin.sym} 0 930 0 1 {name=l161 sig_type=std_logic lab=r2_46}
C {devices/lab_pin.sym} -20 900 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 900 0 0 {name=R2_47 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 870 0 1 {name=l163 sig_type=std_logic lab=r2_46}
C {devices/lab_pin.sym} 140 930 0 1 {name=l164 sig_type=std_logic lab=r2_47}
C {devices/lab_pin.sym} 120 900 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 900 0 0 {name=R2_48 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 870 0 1 {name=l166 sig_type=std_logic lab=r2_47}
C {devices/lab_pin.sym} 280 930 0 1 {name=l167 sig_type=std_logic lab=r2_48}
C {devices/lab_pin.sym} 260 900 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 900 0 0 {name=R2_49 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l169 sig_type=std_logic lab=r2_48}
C {devices/lab_pin.sym} 420 930 0 1 {name=l170 sig_type=std_logic lab=r2_49}
C {devices/lab_pin.sym} 400 900 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 900 0 0 {name=R2_50 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 870 0 1 {name=l172 sig_type=std_logic lab=r2_49}
C {devices/lab_pin.sym} 560 930 0 1 {name=l173 sig_type=std_logic lab=r2_50}
C {devices/lab_pin.sym} 540 900 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 900 0 0 {name=R2_51 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 870 0 1 {name=l175 sig_type=std_logic lab=r2_50}
C {devices/lab_pin.sym} 700 930 0 1 {name=l176 sig_type=std_logic lab=r2_51}
C {devices/lab_pin.sym} 680 900 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=R2_52 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 870 0 1 {name=l178 sig_type=std_logic lab=r2_51}
C {devices/lab_pin.sym} 840 930 0 1 {name=l179 sig_type=std_logic lab=r2_52}
C {devices/lab_pin.sym} 820 900 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 900 0 0 {name=R2_53 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 870 0 1 {name=l181 sig_type=std_logic lab=r2_52}
C {devices/lab_pin.sym} 980 930 0 1 {name=l182 sig_type=std_logic lab=r2_53}
C {devices/lab_pin.sym} 960 900 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 900 0 0 {name=R2_54 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l184 sig_type=std_logic lab=r2_53}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l185 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l186 sig_type=std_logic lab=vss}
T {R2, 54 segments, zero TC of vbg} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 700 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l189 sig_type=std_logic lab=emitter}
T {large pnp, VEB 0.68 V at 1 uA and smaller mismatch} 790 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -60 0 0 {name=Cwire_vbg m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l190 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l191 sig_type=std_logic lab=vss}
T {wire estimate, dropped once drawn} 740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=CF model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l192 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l193 sig_type=std_logic lab=vss}
T {Band-limits the branch and core noise to about 35 kHz before the buffer, which would pass it to 1.4 MHz.} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MSR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l194 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l195 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l197 sig_type=std_logic lab=vss}
T {holds vbg at vss while off, where Q1 and the filter would keep it for ms} 1390 -70 0 0 0.2 0.2 {}
