* Stand-in cells without the VREF buffer
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
rgate pgate vss 1meg
cgate pgate vss 10p
rcasc pcasc vss 1meg
.ends
.subckt hueptat_mirror vdd pgate pcasc c pdiode vbg vp
rmid2a mid2a vdd 1meg
rmid2b mid2b vdd 1meg
rmid2c mid2c vdd 1meg
rmid3a mid3a vdd 1meg
.ends
.subckt hueptat_startup vdd vss pgate pcasc ok en awake sleep
rok vdd ok 1k
rload ok vss 1meg
.ends
.subckt hueptat_refbranch vss vbg sleep
.ends
.subckt hueptat_ptatbranch vss vp sleep
.ends
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
bbranch in vss v=0.0018*(temper+273.15)
rown own vss 1meg
cown own vss 10p
bout drive vss v=v(in)+27*v(pgate)+9*v(own)
routput drive out 10
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
