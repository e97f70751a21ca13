* As standin_static, with the worst reference unit a, 30 mV less VSD than b there, and the
* worst cascode on unit b
.param vsd_a=0.22 vsd_b=0.30 vsd_c=0.26 vbg_shift=0
.include standin_static_cells.spice
