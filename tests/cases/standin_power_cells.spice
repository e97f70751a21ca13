* Stand-in core, start-up and branches for the power-down decks. en sets sleep and awake at
* half the supply. The core current, ok and both branch outputs follow awake through 1 pF lags
* of the time constants that the case sets, and the supply draws vdd / r_leak besides the core.
.subckt hueptat_core vdd vss pgate pcasc pdiode awake sleep
rgate pgate vss 1meg
rcasc pcasc vss 1meg
rc c vss 1meg
rmid mid1 vss 1meg
xmn0 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8
rab a b 1
bcorein corein vss v=v(awake)
rcorelag corein corelag {tau_core / 1p}
ccorelag corelag vss 1p
bcore vdd a i=1u*0.5*(1+tanh((v(corelag)-0.5*v(vdd))/0.001))
rleak vdd vss {r_leak}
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
.subckt hueptat_refbranch vdd vss pgate pcasc vbg sleep
bon on vss v=vbg_off+1.2*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
blag vbg vss i=(v(vbg)-v(on))*1e-12/(time < t_change ? tau_vbg_early : tau_vbg_late)
cvbg vbg vss 1p
.ends
.subckt hueptat_ptatbranch vdd vss pgate pcasc vp sleep
bon on vss v=vp_off+0.54*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
blag vp vss i=(v(vp)-v(on))*1e-12/tau_vp
cvp vp vss 1p
.ends
