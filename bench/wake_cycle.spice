* Hueptat held off through a 10 us supply ramp, woken, then pulsed off for 1, 10 and 100 us
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
* Low through the ramp and for 100 us after it, then high from 110 us. Each pulse low starts
* 80 us after the last rise: 190 to 191 us, 270 to 280 us and 360 to 460 us. The points 0.1 us
* after each fall put a time step where the count of ok starts.
venable enable 0 pwl(0 0 110u 0 110.001u {vdd} 190u {vdd} 190.001u 0 190.1u 0 191u 0 191.001u {vdd}
+ 270u {vdd} 270.001u 0 270.1u 0 280u 0 280.001u {vdd} 360u {vdd} 360.001u 0 360.1u 0 460u 0 460.001u {vdd})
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
save vptat vref ok mon_core logic
tran 10n 540u 0 20n uic
meas tran vptat_final find v(vptat) at=540u
meas tran vref_final find v(vref) at=540u
meas tran core_final find v(mon_core) at=540u

* OFF THROUGH THE RAMP
* The off level is judged from the end of the ramp until en rises. On the ramp itself, below
* about 1 V, the off switches have too little gate drive to hold the outputs, which rise with
* the supply to 0.7 to 0.8 V, so that peak is only printed.
let highest = (v(vptat) gt v(vref)) * v(vptat) + (v(vptat) le v(vref)) * v(vref)
meas tran ramp_peak max highest from=0 to=10u
meas tran ramp_highest max highest from=10u to=110u
let ramp_peak_mv = 1000 * ramp_peak
let ramp_outputs_mv = 1000 * ramp_highest

* WAKE-UP AFTER THE RAMP AND EACH PULSE
* Each figure is the last time outside 0.5 mV before the next pulse, counted from the rise.
let outside = (abs(v(vptat) - vptat_final) gt 0.5m) + (abs(v(vref) - vref_final) gt 0.5m)
let late = time * (outside gt 0)
let late_ramp = vecmax(late * (time ge 110u) * (time lt 190u))
let late_short = vecmax(late * (time ge 191u) * (time lt 270u))
let late_medium = vecmax(late * (time ge 280u) * (time lt 360u))
let late_long = vecmax(late * (time ge 460u))
let ramp_wake_us = (late_ramp gt 110u) * 1e6 * (late_ramp - 110u)
let pulse_1us_wake_us = (late_short gt 191u) * 1e6 * (late_short - 191u)
let pulse_10us_wake_us = (late_medium gt 280u) * 1e6 * (late_medium - 280u)
let pulse_100us_wake_us = (late_long gt 460u) * 1e6 * (late_long - 460u)
let worst = ramp_wake_us
let worst = (pulse_1us_wake_us gt worst) * pulse_1us_wake_us + (pulse_1us_wake_us le worst) * worst
let worst = (pulse_10us_wake_us gt worst) * pulse_10us_wake_us + (pulse_10us_wake_us le worst) * worst
let worst = (pulse_100us_wake_us gt worst) * pulse_100us_wake_us + (pulse_100us_wake_us le worst) * worst
let cycle_wake_us = worst
print ramp_peak_mv ramp_outputs_mv ramp_wake_us pulse_1us_wake_us pulse_10us_wake_us pulse_100us_wake_us cycle_wake_us

* OK
* ok reads high above half the logic supply. While en is low it must read low, from the start
* of the ramp and from 0.1 us after each fall. After each rise it must not read high while
* the core carries under a tenth of its final current.
let ok_high = v(ok) gt 0.5 * v(logic)
let en_low = (time lt 110u) + (time gt 190.1u) * (time lt 191u)
let en_low = en_low + (time gt 270.1u) * (time lt 280u) + (time gt 360.1u) * (time lt 460u)
let en_high = (time ge 110u) * (time lt 190u) + (time ge 191u) * (time lt 270u)
let en_high = en_high + (time ge 280u) * (time lt 360u) + (time ge 460u)
let off_high = ok_high * en_low
let off_high_s = integ(off_high)
let cycle_ok_high_us = 1e6 * off_high_s[length(off_high_s) - 1]
let dead_high = (v(mon_core) lt 0.1 * core_final) * ok_high * en_high
let dead_high_s = integ(dead_high)
let cycle_ok_dead_high_us = 1e6 * dead_high_s[length(dead_high_s) - 1]
print cycle_ok_high_us cycle_ok_dead_high_us vptat_final vref_final
.endc
.end
