* Hueptat start-up from a 10 us supply ramp, sampling switches open and then closed
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8
.param closed=0

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
venable enable 0 {vdd}
xenable enable en logic 0 enable_drive

* ADC LOADS
* First run: switches open and capacitors reset. Second run: switches closed from the start,
* so that each buffer starts up into its 2 pF.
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
save vptat vref ok vdd
save mon_core mon_kick_gate mon_kick_cascode
tran 10n 150u 0 20n uic
meas tran vptat_final find v(vptat) at=150u
meas tran vref_final find v(vref) at=150u

* LAST TIME OUTSIDE 1 PERCENT
let outside = (abs(v(vptat) - vptat_final) gt 0.01 * vptat_final) + (abs(v(vref) - vref_final) gt 0.01 * vref_final)
let settle_us = 1e6 * vecmax(time * (outside gt 0))
let vptat_settle_us = 1e6 * vecmax(time * (abs(v(vptat) - vptat_final) gt 0.01 * vptat_final))
let vref_settle_us = 1e6 * vecmax(time * (abs(v(vref) - vref_final) gt 0.01 * vref_final))
meas tran ok_rise_s when v(ok)=0.9 rise=last
let ok_rise_us = 1e6 * ok_rise_s
print settle_us vptat_settle_us vref_settle_us ok_rise_us vptat_final vref_final

* CORE AND KICK CURRENTS
meas tran core_current find v(mon_core) at=150u
meas tran kick_gate find v(mon_kick_gate) at=150u
meas tran kick_cascode find v(mon_kick_cascode) at=150u
let core_current_ua = 1e6 * core_current
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua kick_current_na

* SWITCHES CLOSED
alterparam closed = 1
reset
tran 10n 150u 0 20n uic
meas tran vptat_closed find v(vptat) at=150u
meas tran vref_closed find v(vref) at=150u
let outside_closed = (abs(v(vptat) - vptat_closed) gt 0.01 * vptat_closed) + (abs(v(vref) - vref_closed) gt 0.01 * vref_closed)
let settle_closed_us = 1e6 * vecmax(time * (outside_closed gt 0))
print settle_closed_us
.endc
.end
