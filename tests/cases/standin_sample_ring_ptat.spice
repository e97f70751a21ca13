* Stand-in buffers that ring after the switch closes, VPTAT the slower to settle
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
rgate pgate vss 1meg
rcasc pcasc vss 1meg
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
icore vdd a 1u
.ends
.subckt hueptat_mirror vdd pgate pcasc c pdiode vbg vp
rmid mid1 vdd 1meg
rmid2a mid2a vdd 1meg
rmid2b mid2b vdd 1meg
rmid2c mid2c vdd 1meg
rmid3a mid3a vdd 1meg
.ends
.subckt hueptat_startup vdd vss pgate pcasc ok en awake sleep
rkick kick vss 1meg
rsense sense vss 1meg
rpbias pbias vss 1meg
rok vdd ok 1k
rload ok vss 1meg
xmkg pgate vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
xmkc pcasc vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt hueptat_refbranch vss vbg sleep
.ends
.subckt hueptat_ptatbranch vss vp sleep
.ends
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
vbranch in vss 0.54
bout drive vss v = time > 3u ? v(in) * (1 - exp(-(time - 3u) / 0.4u) * cos(2*pi*2meg*(time - 3u))) : 0
routput drive out 10
rfb fb vss 1g
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
vbranch in vss 1.2
bout drive vss v = time > 3u ? v(in) * (1 - exp(-(time - 3u) / 0.15u) * cos(2*pi*3meg*(time - 3u))) : 0
routput drive out 10
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
