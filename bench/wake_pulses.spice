* Hueptat woken after en pulses low for 35, 50 and 70 ns, each from a settled on state
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
* High at the operating point. Each pulse starts 70 us after the last rise, with 1 ns edges:
* 10 us for 35 ns, 80 us for 50 ns and 150 us for 70 ns.
venable enable 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 10.035u 0 10.036u {vdd}
+ 80u {vdd} 80.001u 0 80.05u 0 80.051u {vdd} 150u {vdd} 150.001u 0 150.07u 0 150.071u {vdd})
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
option reltol=1e-5 vntol=1e-7
save vptat vref ok mon_core logic xdut.xfrontend.filtering
tran 10n 220u 0 20n
meas tran vptat_final find v(vptat) at=220u
meas tran vref_final find v(vref) at=220u

* WAKE-UP AFTER EACH PULSE
* Each figure is the last time outside 0.5 mV before the next pulse, counted from the rise.
let outside = (abs(v(vptat) - vptat_final) gt 0.5m) + (abs(v(vref) - vref_final) gt 0.5m)
let late = time * (outside gt 0)
let late_35 = vecmax(late * (time ge 10.036u) * (time lt 80u))
let late_50 = vecmax(late * (time ge 80.051u) * (time lt 150u))
let late_70 = vecmax(late * (time ge 150.071u))
let pulse_35ns_wake_us = (late_35 gt 10.036u) * 1e6 * (late_35 - 10.036u)
let pulse_50ns_wake_us = (late_50 gt 80.051u) * 1e6 * (late_50 - 80.051u)
let pulse_70ns_wake_us = (late_70 gt 150.071u) * 1e6 * (late_70 - 150.071u)
let worst = pulse_35ns_wake_us
let worst = (pulse_50ns_wake_us gt worst) * pulse_50ns_wake_us + (pulse_50ns_wake_us le worst) * worst
let worst = (pulse_70ns_wake_us gt worst) * pulse_70ns_wake_us + (pulse_70ns_wake_us le worst) * worst
let pulses_wake_us = worst
print pulse_35ns_wake_us pulse_50ns_wake_us pulse_70ns_wake_us pulses_wake_us

* FILTER RELEASE AFTER EACH PULSE
* The last time before the next pulse that filtering is below half the supply, counted from
* the rise. A pulse that did not restart the timer leaves filtering high and reads 0.
let filtering_low = v(xdut.xfrontend.filtering) lt 0.5 * v(logic)
let held = time * filtering_low
let held_35 = vecmax(held * (time ge 10.036u) * (time lt 80u))
let held_50 = vecmax(held * (time ge 80.051u) * (time lt 150u))
let held_70 = vecmax(held * (time ge 150.071u))
let release_35ns_us = (held_35 gt 10.036u) * 1e6 * (held_35 - 10.036u)
let release_50ns_us = (held_50 gt 80.051u) * 1e6 * (held_50 - 80.051u)
let release_70ns_us = (held_70 gt 150.071u) * 1e6 * (held_70 - 150.071u)
print release_35ns_us release_50ns_us release_70ns_us vptat_final vref_final
.endc
.end
