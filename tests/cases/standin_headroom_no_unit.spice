* As standin_static, with no node mid2c in the mirror
.param vsd_a=0.30 vsd_b=0.25 vsd_c=0.35 vbg_shift=0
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
bmid2a mid2a 0 v=v(vdd)-vsd_a
bmid2b mid2b 0 v=v(vdd)-vsd_b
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
bbranch in vss v=0.0018*(temper+273.15)+0.002*(v(vdd)-1.8)
eout out vss in vss 1
rfb fb vss 1g
rbias vdd vss 180k
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
bbranch in vss v=1.2+vbg_shift+2e-6*(temper-27)*(temper-27)+0.004*(v(vdd)-1.8)
eout out vss in vss 1
rfb fb vss 1g
rbias vdd vss 180k
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
