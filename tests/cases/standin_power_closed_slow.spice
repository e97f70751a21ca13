* As standin_power_ref_slow, with VREF's lag half as long again in the wake deck's run with the
* switches closed, so that run wakes later.
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=1.5u t_change=150u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=0 r_leak=360meg
.param filter_vp_step=60m filter_vbg_step=0 closed_stretch=0.5
.include standin_power_cells.spice
.include standin_power_buffers.spice
