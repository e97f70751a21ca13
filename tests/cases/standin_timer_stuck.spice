* Ideal filter timer whose filtering line never rises
.param tau_timer=10u stuck=1
.include standin_timer_cells.spice
