* Stand-in core, start-up and branches for the power-down decks. en sets sleep and awake at
* half the supply. The core current, ok and both branch outputs follow awake through 1 pF lags
* of the time constants that the case sets, and the supply draws vdd / r_leak besides the core.
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
rgate pgate vss 1meg
rcasc pcasc vss 1meg
* c carries sleep to the mirror, which stands in for both branches, since they have no vdd pin
bc c vss v=v(sleep)
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
bcorein corein vss v=v(awake)
rcorelag corein corelag {tau_core / 1p}
ccorelag corelag vss 1p
bcore vdd a i=1u*0.5*(1+tanh((v(corelag)-0.5*v(vdd))/0.001))
rleak vdd vss {r_leak}
.ends
.subckt hueptat_mirror vdd pgate pcasc c pdiode vbg vp
rmid mid1 0 1meg
bon2 on2 0 v=vbg_off+1.2*0.5*(1-tanh((v(c)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
blag2 vbg 0 i=(v(vbg)-v(on2))*1e-12/(time < t_change ? tau_vbg_early : tau_vbg_late)
cvbg2 vbg 0 1p
bon3 on3 0 v=vp_off+0.54*0.5*(1-tanh((v(c)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
blag3 vp 0 i=(v(vp)-v(on3))*1e-12/tau_vp
cvp3 vp 0 1p
.ends
.subckt hueptat_startup vdd vss pgate pcasc ok en awake sleep
ben en vss i=(v(en)-pull_up*v(vdd))/1meg
bsleep sleep vss v=v(vdd)*0.5*(1-tanh((v(en)-0.5*v(vdd))/0.001))
bawake awake vss v=v(vdd)-v(sleep)
bokin okin vss v=v(awake)
roklag okin oklag {tau_ok / 1p}
coklag oklag vss 1p
bok ok vss v=v(vdd)*(ok_stuck+(1-ok_stuck)*0.5*(1+tanh((v(oklag)-0.5*v(vdd))/0.001)))
rkick kick vss 1meg
rsense sense vss 1meg
rpbias pbias vss 1meg
.ends
.subckt hueptat_refbranch vss vbg sleep
.ends
.subckt hueptat_ptatbranch vss vp sleep
.ends
