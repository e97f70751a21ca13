* As standin_static, with vbg 40 mV higher, which takes 40 mV from every cascode's VSD
.param vsd_a=0.30 vsd_b=0.25 vsd_c=0.35 vbg_shift=0.04
.include standin_static_cells.spice
