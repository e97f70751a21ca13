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

* Replicas of the off switches on the core and branch nodes, each a kit device of its switch's
* size at the switch's terminal voltages. Each output is the current that its switch puts into
* or takes from its node, 1 V per A. Under mismatch each replica takes its own draw, so a
* current printed in a sample run is the replica's and not the sample switch's.
.subckt hueptat_switch_monitor vdd awake sleep pgate pcasc c b vp vbg leak_pgate leak_pcasc leak_c leak_b leak_vp leak_vbg

* VOLTAGE COPIES
ecopy_vdd cvdd 0 vdd 0 1
ecopy_awake cawake 0 awake 0 1
ecopy_sleep csleep 0 sleep 0 1
ecopy_pgate cpgate 0 pgate 0 1
ecopy_pcasc cpcasc 0 pcasc 0 1
ecopy_c cc 0 c 0 1
ecopy_b cb 0 b 0 1
ecopy_vp cvp 0 vp 0 1
ecopy_vbg cvbg 0 vbg 0 1

* CORE: MSG, MSP, MSC, MSB
vmsg cpgate dmsg 0
xmsg dmsg cawake cvdd cvdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsg leak_pgate 0 vmsg 1
vmsp cpcasc dmsp 0
xmsp dmsp cawake cvdd cvdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsp leak_pcasc 0 vmsp 1
vmsc cc dmsc 0
xmsc dmsc csleep 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsc leak_c 0 vmsc 1
vmsb cb dmsb 0
xmsb dmsb csleep 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsb leak_b 0 vmsb 1

* BRANCHES: MSV, MSR
vmsv cvp dmsv 0
xmsv dmsv csleep 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsv leak_vp 0 vmsv 1
vmsr cvbg dmsr 0
xmsr dmsr csleep 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
hmsr leak_vbg 0 vmsr 1
.ends hueptat_switch_monitor

* Replicas of the reference branch's three units and three cascodes and of one PTAT-branch
* unit, each a kit device of its size at the terminal voltages of the device that it copies.
* The drawn mirror is renumbered when it is extracted, so its devices can't be probed by name.
* Under mismatch each replica takes its own draw: the node voltages are the sample's own, while
* a replica's vdsat and gm/Id are those of a device of the same size and bias.
.subckt hueptat_mirror_monitor vdd pgate pcasc mid2a mid2b mid2c vbg mid3a

* VOLTAGE COPIES
ecopy_vdd cvdd 0 vdd 0 1
ecopy_pgate cpgate 0 pgate 0 1
ecopy_pcasc cpcasc 0 pcasc 0 1
ecopy_mid2a cmid2a 0 mid2a 0 1
ecopy_mid2b cmid2b 0 mid2b 0 1
ecopy_mid2c cmid2c 0 mid2c 0 1
ecopy_vbg cvbg 0 vbg 0 1
ecopy_mid3a cmid3a 0 mid3a 0 1

* MP2A..C, MC2A..C
xmp2a cmid2a cpgate cvdd cvdd sky130_fd_pr__pfet_01v8_lvt L=12 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2b cmid2b cpgate cvdd cvdd sky130_fd_pr__pfet_01v8_lvt L=12 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2c cmid2c cpgate cvdd cvdd sky130_fd_pr__pfet_01v8_lvt L=12 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc2a cvbg cpcasc cmid2a cvdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmc2b cvbg cpcasc cmid2b cvdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmc2c cvbg cpcasc cmid2c cvdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58

* MP3A
xmp3a cmid3a cpgate cvdd cvdd sky130_fd_pr__pfet_01v8_lvt L=12 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends hueptat_mirror_monitor
