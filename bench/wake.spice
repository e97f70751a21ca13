* Hueptat wake-up from power-down, sampling switches open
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
* Low at the operating point, rising at 10 us with a 1 ns edge.
venable enable 0 pwl(0 0 10u 0 10.001u {vdd})
xenable enable en logic 0 enable_drive

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

xdut vdd 0 en vptat vref ok hueptat

* CURRENT MONITOR
xmonitor vdd xdut.xfrontend.xcore.a xdut.xfrontend.xcore.b xdut.pgate xdut.xfrontend.pcasc
+ xdut.xfrontend.xcore.mid1 xdut.xfrontend.xstartup.kick xdut.xfrontend.xstartup.sense
+ xdut.xfrontend.xstartup.pbias
+ mon_core mon_kick_gate mon_kick_cascode mon_sense mon_pull hueptat_monitor

.control
set num_threads=1
save vptat vref ok mon_core logic
tran 10n 160u 0 20n
meas tran vptat_final find v(vptat) at=160u
meas tran vref_final find v(vref) at=160u
meas tran core_final find v(mon_core) at=160u
let outside = (abs(v(vptat) - vptat_final) gt 0.5m) + (abs(v(vref) - vref_final) gt 0.5m)
let wake_up_us = 1e6 * vecmax(time * (outside gt 0)) - 10
let outside_1pct = (abs(v(vptat) - vptat_final) gt 0.01 * vptat_final) + (abs(v(vref) - vref_final) gt 0.01 * vref_final)
let wake_1pct_us = 1e6 * vecmax(time * (outside_1pct gt 0)) - 10
let dead_high = (v(mon_core) lt 0.1 * core_final) * (v(ok) gt 0.5 * v(logic)) * (time gt 10u)
let dead_high_s = integ(dead_high)
let ok_dead_high_us = 1e6 * dead_high_s[length(dead_high_s) - 1]
meas tran ok_rise when v(ok)=0.9 rise=1
let ok_rise_us = 1e6 * ok_rise - 10
print wake_up_us wake_1pct_us ok_dead_high_us ok_rise_us vptat_final vref_final
.endc
.end
