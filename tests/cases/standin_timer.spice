* Ideal filter timer, 10 us from ok
.param tau_timer=10u stuck=0
.include standin_timer_cells.spice
