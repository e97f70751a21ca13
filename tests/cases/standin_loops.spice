* Stand-in buffers with known loops: the VPTAT one loses margin with the load, the VREF one gains it.
* The core loop has a known margin too.
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
rgate pgate vss 1meg
rcasc pcasc vss 1meg
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
* core loop from pgate to pdiode: two equal poles at 1.59 MHz and a gain of -4, so 60 degrees at 2.76 MHz
gfirst vss first pgate vss 1e-4
rfirst first vss 10k
cfirst first vss 10p
gsecond pdiode vss first vss 4e-4
rsecond pdiode vss 10k
csecond pdiode vss 10p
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
ginput vss inner in fb 1e-4
rinner inner vss 1e8
cinner inner vss 1p
eoutput drive vss inner vss 1
routput drive out 1k
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
vbranch in vss 1.2
ginput vss inner in fb 1e-3
rinner inner vss 1k
cinner inner vss 1p
eshift shifted vss inner vss 1
goutput vss out shifted vss 1e-5
routput out vss 1e8
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
