* As standin_power_ref_slow, with ok stuck at vdd
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=1.5u t_change=150u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=1 r_leak=360meg
.param filter_vp_step=0 filter_vbg_step=0 closed_stretch=0
.include standin_power_cells.spice
.include standin_power_buffers.spice
