* Hueptat filter timer alone, ok stepping up from an emptied timer
.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* OK
* Low through the operating point, so that MWR has emptied the timer, and rising at 5 us
* through 1 kOhm with a 1 ns edge.
vok okdrive 0 pwl(0 0 5u 0 5.001u {vdd})
rok okdrive ok 1k

xtimer vdd 0 ok charging filtering hueptat_filter_timer

* SWITCH LOADS
* Each line drives two nfet_01v8 W = 2 and one pfet_01v8 W = 4 filter switch gates in the
* buffers, all L = 0.35, and 20 fF of wire to them.
xloadcn1 0 charging 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadcn2 0 charging 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadcp vdd charging vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadfn1 0 filtering 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadfn2 0 filtering 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadfp vdd filtering vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cwire_charging charging 0 20f
cwire_filtering filtering 0 20f

.control
set num_threads=1
save vdd ok charging filtering xtimer.timer
tran 10n 40u 0 20n

* RELEASE
* Counted from ok crossing half the supply to filtering crossing it. A timer that never
* runs out gives about 1e6 us.
let ok_high = v(ok) gt 0.5 * v(vdd)
let ok_first = vecmin(time + 1 * (1 - ok_high))
let filtering_high = v(filtering) gt 0.5 * v(vdd)
let release_first = vecmin(time + 1 * (1 - filtering_high * (time ge ok_first)))
let release_us = 1e6 * (release_first - ok_first)
meas tran timer_start find v(xtimer.timer) at=4.9u
meas tran timer_end find v(xtimer.timer) at=40u
echo "release_us = $&release_us"
echo "timer_start_v = $&timer_start"
echo "timer_end_v = $&timer_end"
.endc
.end
