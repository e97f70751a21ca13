* Hueptat bench monitor of core and start-up currents

* The drawn core and start-up are renumbered when they are extracted, so their devices can't
* be probed by name. Each replica here is a kit device with the sizes of the one that it
* copies, at the same terminal voltages, which it reads through voltage copies, so it loads
* nothing in the IP. Currents come out as node voltages, 1 V per A.
.subckt hueptat_monitor vdd a b pgate pcasc mid1 kick sense pbias core kick_gate kick_cascode sense_current pull_current

* VOLTAGE COPIES
ecopy_vdd cvdd 0 vdd 0 1
ecopy_a ca 0 a 0 1
ecopy_b cb 0 b 0 1
ecopy_pgate cpgate 0 pgate 0 1
ecopy_pcasc cpcasc 0 pcasc 0 1
ecopy_mid1 cmid1 0 mid1 0 1
ecopy_kick ckick 0 kick 0 1
ecopy_sense csense 0 sense 0 1
ecopy_pbias cpbias 0 pbias 0 1

* MN0
vmn0 cb dmn0 0
xmn0 dmn0 ca 0 0 sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
hmn0 core 0 vmn0 1

* MC1, FOR ITS VDSAT
xmc1 cpgate cpcasc cmid1 cvdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58

* KICK DEVICES
vmkg cpgate dmkg 0
xmkg dmkg ckick 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmkg kick_gate 0 vmkg 1
vmkc cpcasc dmkc 0
xmkc dmkc ckick 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmkc kick_cascode 0 vmkc 1

* SENSE COPY AND PULL-DOWN
* The sense copy and its pull-down are in series, so the copy's own current is read at MP1,
* the unit that it copies.
vmp1 cvdd smp1 0
xmp1 cmid1 cpgate smp1 cvdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
hmp1 sense_current 0 vmp1 1
vmnpd csense dmnpd 0
xmnpd dmnpd cpbias 0 0 sky130_fd_pr__nfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
hmnpd pull_current 0 vmnpd 1
.ends hueptat_monitor
