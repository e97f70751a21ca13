* VPTAT lags 4 us and VREF 1 us. Off levels 7 mV (VPTAT) and 3 mV (VREF), ok lags 1 us and the
* core 2 us, en left open rises to vdd, and the supply leaks 5 nA at 1.8 V. The VREF filter sits
* 80 mV above its output, so it is the highest filter node while off.
.param vp_off=7m vbg_off=3m tau_vp=4u tau_vbg_early=1u tau_vbg_late=1u t_change=1
.param tau_ok=1u tau_core=2u pull_up=1 ok_stuck=0 r_leak=360meg
.param filter_vp_step=0 filter_vbg_step=80m closed_stretch=0
.include standin_power_cells.spice
.include standin_power_buffers.spice
