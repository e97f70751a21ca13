* Static curves, the worst reference unit b and the worst cascode on unit c
.param vsd_a=0.30 vsd_b=0.25 vsd_c=0.35 vbg_shift=0
.include standin_static_cells.spice
