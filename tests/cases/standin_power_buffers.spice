* Stand-in buffers, ideal followers. Each input is its branch's output, which follows awake
* through a 1 pF lag of the time constant that the case sets. Each filter node sits a fixed
* step above its output, and VREF's lag is stretched by closed_stretch in the wake deck's run
* with the switches closed. Only the wake deck sets closed itself.
.param closed=0
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
bbranch_on branch_on vss v=vp_off+0.54*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
bbranch_lag in vss i=(v(in)-v(branch_on))*1e-12/tau_vp
cbranch in vss 1p
eout out vss in vss 1
rfb fb vss 1g
bfilter filter vss v=v(out)+filter_vp_step
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
bbranch_on branch_on vss v=vbg_off+1.2*0.5*(1-tanh((v(sleep)-0.5*v(vdd))/0.001))*0.5*(1+tanh((v(vdd)-0.1)/0.001))
bbranch_lag in vss i=(v(in)-v(branch_on))*1e-12/((time < t_change ? tau_vbg_early : tau_vbg_late)*(1+closed_stretch*closed))
cbranch in vss 1p
eout out vss in vss 1
rfb fb vss 1g
bfilter filter vss v=v(out)+filter_vbg_step
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
