* Ideal filter timer, 20 us from ok
.param tau_timer=20u stuck=0
.include standin_timer_cells.spice
