* Stand-in core, mirror, start-up and branches for the power-down decks. en sets sleep and awake
* at half the supply. The core current and ok follow awake through 1 pF lags of the time constants
* that the case sets, and the supply draws vdd / r_leak besides the core. The branch outputs lag
* in standin_power_buffers, since the branch cells have no supply pin.
.subckt hueptat_core vdd vss pgate pcasc pdiode c awake sleep
rgate pgate vss 1meg
rcasc pcasc vss 1meg
rc c vss 1meg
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
rmid2a mid2a vdd 1meg
rmid2b mid2b vdd 1meg
rmid2c mid2c vdd 1meg
rmid3a mid3a vdd 1meg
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
