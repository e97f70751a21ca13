* As standin_switches, with no node c in the core
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
vb b vss 0.3
vpgate pgate vss 1.2
vpcasc pcasc vss 1.05
vd1 d1 vss 0.2
.ends
.subckt hueptat_mirror vdd pgate pcasc c pdiode vbg vp
rmid mid1 pgate 1
rmid2a mid2a vdd 1meg
rmid2b mid2b vdd 1meg
rmid2c mid2c vdd 1meg
xmp3a mid3a mid3a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2
imp3a mid3a 0 0.5u
.ends
.subckt hueptat_startup vdd vss pgate pcasc ok en awake sleep
rok vdd ok 1k
rload ok vss 1meg
xmnpd pbias pbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=1
ipd vdd pbias 10n
rsense sense pbias 1
rkick kick vss 1meg
eawake awake vss vdd vss 1
vsleep sleep vss 0
.ends
.subckt hueptat_refbranch vss vbg sleep
.ends
.subckt hueptat_ptatbranch vss vp sleep
.ends
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
bbranch in vss v=0.0018*(temper+273.15)+0.002*(v(vdd)-1.8)
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
bbranch in vss v=1.2+2e-6*(temper-27)*(temper-27)+0.004*(v(vdd)-1.8)
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
