* Stand-in cells with known static curves
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
rc c vss 1meg
vd1 d1 vss 0.2
icore vdd a 1u
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2
imp1 pgate vss 0.5u
rcasc pcasc vss 1meg
.ends
.subckt hueptat_mirror vdd pgate pcasc c pdiode vbg vp
rmid mid1 pgate 1
bvbg2 vbg 0 v=1.2+2e-6*(temper-27)*(temper-27)+0.004*(v(vdd)-1.8)
xmp2a mid2a mid2a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4
xmc2a drain2 mid2a mid2a vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28
rdrain2 drain2 0 1meg
bvp3 vp 0 v=0.0018*(temper+273.15)+0.002*(v(vdd)-1.8)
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
xmkg pgate vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
xmkc pcasc vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
eawake awake vss vdd vss 1
rsleep sleep vss 1meg
.ends
.subckt hueptat_refbranch vss vbg sleep
.ends
.subckt hueptat_ptatbranch vss vp sleep
.ends
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
eout out vss in vss 1
rfb fb vss 1g
rbias vdd vss 180k
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
eout out vss in vss 1
rfb fb vss 1g
rbias vdd vss 180k
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
