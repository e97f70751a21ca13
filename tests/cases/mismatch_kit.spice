* Stand-in kit file with one draw in each subcircuit and one commented draw
.subckt  nokit_pfet  d g s b  mult=1
.param  l = 1 w = 1
Mnokit_pfet d g s b nokit_pmos l = {l} w = {w}
* + deltox = 0.1*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {0.01*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nokit_pmos pmos level = 54 vth0 = -0.45
.ends nokit_pfet
.subckt  nokit_res r0 r1 b mult=1
+ w=1 l=1
rbody r0 r1 nokit_body w = {w} l = {l}
.model nokit_body r
+ rsh = {300*(1+0.02*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
+ tc1 = {0.02*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.ends nokit_res
