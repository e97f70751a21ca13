* As standin_power_ref_slow, but VREF's lag rises from 3 us to 6 us at 440 us, inside the last
* 100 us of en low.
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=6u t_change=440u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=0 r_leak=360meg
.param filter_vp_step=0 filter_vbg_step=0 closed_stretch=0
.include standin_power_cells.spice
.include standin_power_buffers.spice
