* Hueptat wake-up from power-down, sampling switches open and then closed
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8
.param closed=0

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
* First run: low at the operating point. Second run: high at the operating point and low
* from 10 us. Both rise at 60 us with a 1 ns edge.
venable enable 0 pwl(0 {vdd * closed} 10u {vdd * closed} 10.001u 0 60u 0 60.001u {vdd})
xenable enable en logic 0 enable_drive

* ADC LOADS
* First run: switches open and capacitors reset. Second run: switches closed throughout, so
* the buffers pull the 2 pF down while off and charge them again on waking.
vtrack track 0 {vdd * closed}
vreset reset 0 {vdd * (1 - closed)}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

xdut vdd 0 en vptat vref ok hueptat

* CURRENT MONITOR
xmonitor vdd xdut.xfrontend.xcore.a xdut.xfrontend.xcore.b xdut.pgate xdut.xfrontend.pcasc
+ xdut.xfrontend.xmirror.mid1 xdut.xfrontend.xstartup.kick xdut.xfrontend.xstartup.sense
+ xdut.xfrontend.xstartup.pbias
+ mon_core mon_kick_gate mon_kick_cascode mon_sense mon_pull hueptat_monitor

.control
set num_threads=1
option reltol=1e-5 vntol=1e-7
save vptat vref capptat capref ok mon_core logic
save xdut.xfrontend.filtering
tran 10n 210u 0 20n

* LAST TIME OUTSIDE 0.5 MV AFTER EN RISES
meas tran vptat_final find v(vptat) at=210u
meas tran vref_final find v(vref) at=210u
meas tran core_final find v(mon_core) at=210u
let outside = (abs(v(vptat) - vptat_final) gt 0.5m) + (abs(v(vref) - vref_final) gt 0.5m)
let late = vecmax(time * (outside gt 0) * (time ge 60u))
let wake_up_us = (late gt 60u) * 1e6 * (late - 60u)
let outside_1pct = (abs(v(vptat) - vptat_final) gt 0.01 * vptat_final) + (abs(v(vref) - vref_final) gt 0.01 * vref_final)
let late_1pct = vecmax(time * (outside_1pct gt 0) * (time ge 60u))
let wake_1pct_us = (late_1pct gt 60u) * 1e6 * (late_1pct - 60u)

* OK
* ok reads high above half the logic supply. dead_high counts it high while the core current
* is under a tenth of its final value after en rises.
let ok_high = v(ok) gt 0.5 * v(logic)
let ok_first = vecmin(time + 1 * (1 - ok_high * (time ge 60u)))
let ok_rise_us = 1e6 * (ok_first - 60u)
let dead_high = (v(mon_core) lt 0.1 * core_final) * ok_high * (time ge 60u)
let dead_high_s = integ(dead_high)
let dead_open_us = 1e6 * dead_high_s[length(dead_high_s) - 1]
print wake_up_us wake_1pct_us ok_rise_us dead_open_us vptat_final vref_final

* FILTER RELEASE
* The filters move to the buffer inputs when filtering crosses half the supply.
let filtering_high = v(xdut.xfrontend.filtering) gt 0.5 * v(logic)
let release_first = vecmin(time + 1 * (1 - filtering_high * (time ge 60u)))
let release_us = 1e6 * (release_first - 60u)
print release_us

* SWITCHES CLOSED
* The sampled outputs are judged on the capacitors.
alterparam closed = 1
reset
option reltol=1e-5 vntol=1e-7
tran 10n 210u 0 20n
meas tran vptat_closed find v(capptat) at=210u
meas tran vref_closed find v(capref) at=210u
meas tran core_closed find v(mon_core) at=210u
let outside_closed = (abs(v(capptat) - vptat_closed) gt 0.5m) + (abs(v(capref) - vref_closed) gt 0.5m)
let late_closed = vecmax(time * (outside_closed gt 0) * (time ge 60u))
let closed_wake_us = (late_closed gt 60u) * 1e6 * (late_closed - 60u)
let ok_high_closed = v(ok) gt 0.5 * v(logic)
let dead_closed = (v(mon_core) lt 0.1 * core_closed) * ok_high_closed * (time ge 60u)
let dead_closed_s = integ(dead_closed)
let dead_closed_us = 1e6 * dead_closed_s[length(dead_closed_s) - 1]
let ok_dead_high_us = tran1.dead_open_us + dead_closed_us
print closed_wake_us dead_closed_us ok_dead_high_us vptat_closed vref_closed

* WORST OF BOTH RUNS
let wake_worst_us = (tran1.wake_up_us gt closed_wake_us) * tran1.wake_up_us + (tran1.wake_up_us le closed_wake_us) * closed_wake_us
print wake_worst_us
.endc
.end
