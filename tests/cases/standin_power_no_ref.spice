* As standin_power_ref_slow, with no VREF buffer
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=1.5u t_change=150u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=0 r_leak=360meg
.include standin_power_cells.spice
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
