* As standin_power_ref_slow, with buffers that have no filter node
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=1.5u t_change=150u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=0 r_leak=360meg
.param filter_vp_step=60m filter_vbg_step=0 closed_stretch=0
.include standin_power_cells.spice
.param closed=0
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
bbranch_on branch_on vss v=vp_off+0.54*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
bbranch_lag in vss i=(v(in)-v(branch_on))*1e-12/tau_vp
cbranch in vss 1p
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
bbranch_on branch_on vss v=vbg_off+1.2*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
bbranch_lag in vss i=(v(in)-v(branch_on))*1e-12/((time < t_change ? tau_vbg_early : tau_vbg_late)*(1+closed_stretch*closed))
cbranch in vss 1p
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
