* Hueptat start-up from a 1 ms supply ramp, then supply dips to 1.3 V and to 0 V and their recovery
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8

* SUPPLY RAMP, DIP AND RECOVERY
* A slow ramp lets pcasc follow vdd, which is where a kick on pgate alone leaves a dead core.
* At 1.2 ms and 1.4 ms the supply falls in 10 us to 1.3 V and then to 0 V, stays there 50 us
* and comes back in 10 us. ok, read against the logic supply, must be low whenever the core
* current is under a tenth of its value, and the core must start again after each dip.
vsupply supply 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.21m 1.3 1.26m 1.3 1.27m {vdd}
+ 1.4m {vdd} 1.41m 0 1.46m 0 1.47m {vdd})
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
venable enable 0 {vdd}
xenable enable en logic 0 enable_drive

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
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
save vptat vref ok vdd logic
save mon_core mon_kick_gate mon_kick_cascode
tran 100n 1.6m 0 500n uic
meas tran vptat_end_v find v(vptat) at=1.2m
meas tran vref_end_v find v(vref) at=1.2m

* SETTLING AFTER THE RAMP
let outside = (abs(v(vptat) - vptat_end_v) gt 0.01 * vptat_end_v) + (abs(v(vref) - vref_end_v) gt 0.01 * vref_end_v)
let late_us = 1e6 * vecmax(time * (outside gt 0) * (time lt 1.2m)) - 1000
let settle_after_ramp_us = (late_us gt 0) * late_us
print vptat_end_v vref_end_v settle_after_ramp_us

* DIPS: CORE AND OK AT THE BOTTOM, RECOVERY FROM THE START OF EACH RISE
let icore = v(mon_core)
meas tran core_before find icore at=1.2m
meas tran dip_core find icore at=1.259m
meas tran deep_core find icore at=1.459m
meas tran deep_ok_v find v(ok) at=1.459m
let dip_core_ua = 1e6 * dip_core
let deep_core_ua = 1e6 * deep_core
let dip_late_us = 1e6 * vecmax(time * (outside gt 0) * (time lt 1.4m)) - 1260
let deep_late_us = 1e6 * vecmax(time * (outside gt 0)) - 1460
let dip_recovery_us = (dip_late_us gt 0) * dip_late_us
let deep_recovery_us = (deep_late_us gt 0) * deep_late_us
let dead_high = (icore lt 0.1 * core_before) * (v(ok) gt 0.5 * v(logic))
let dead_high_s = integ(dead_high)
let ok_dead_high_us = 1e6 * dead_high_s[length(dead_high_s) - 1]
print dip_core_ua dip_recovery_us deep_core_ua deep_ok_v deep_recovery_us ok_dead_high_us

* CORE AND KICK CURRENTS
meas tran kick_gate find v(mon_kick_gate) at=1.2m
meas tran kick_cascode find v(mon_kick_cascode) at=1.2m
let core_current_ua = 1e6 * core_before
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua kick_current_na
.endc
.end
