* Hueptat VPTAT buffer alone as a unity follower over the VPTAT range
.param vdd=1.8

* SUPPLY AND POWER-DOWN LINES
* Awake and settled: sleep and charging low, filtering high, so the filter hangs on the input.
vsupply vdd 0 {vdd}
vsleep sleep 0 0
vcharging charging 0 0
vfiltering filtering 0 {vdd}

* BIAS
* One mirror unit as a diode on 0.34 uA, the share of one unit at 27 C, so that MT and M7
* carry their 2 and 4 uA.
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibias pgate 0 0.34u

* FOLLOWER
vin in 0 0.54
xbuf vdd 0 pgate in out out sleep charging filtering hueptat_buf_ptat

.control
set num_threads=1
dc vin 0.42 0.66 0.01
let offset = 1000 * (v(out) - v(in))
let offset_mv = vecmax(abs(offset))
meas dc offset_mid_mv find offset at=0.54
meas dc offset_low_mv find offset at=0.42
meas dc offset_high_mv find offset at=0.66
echo "offset_mv = $&offset_mv"
.endc
.end
