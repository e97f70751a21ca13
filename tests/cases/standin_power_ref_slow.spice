* VREF lags 3 us and VPTAT 2 us, VREF's lag falling to 1.5 us at 150 us. Off levels 3 mV
* (VPTAT) and 7 mV (VREF), ok lags 0.1 us and the core 1 us, en left open falls to vss, and the
* supply leaks 5 nA at 1.8 V. The VPTAT filter sits 60 mV above its output, so it is the highest
* filter node while off although VREF is the higher output.
.param vp_off=3m vbg_off=7m tau_vp=2u tau_vbg_early=3u tau_vbg_late=1.5u t_change=150u
.param tau_ok=0.1u tau_core=1u pull_up=0 ok_stuck=0 r_leak=360meg
.param filter_vp_step=60m filter_vbg_step=0 closed_stretch=0
.include standin_power_cells.spice
.include standin_power_buffers.spice
