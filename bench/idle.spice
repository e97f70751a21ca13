* Hueptat supply current with the sampling switches open
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8

* SUPPLY
* The ADC loads run from their own supply, so only the IP is measured.
vsupply supply 0 {vdd}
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
save i(vsupply)
save mon_core mon_kick_gate mon_kick_cascode
tran 10n 30u 0 50n
meas tran supply_avg avg i(vsupply) from=20u to=30u
let supply_ua = -1e6 * supply_avg
print supply_ua

* CORE AND KICK CURRENTS
meas tran core_current find v(mon_core) at=30u
meas tran kick_gate find v(mon_kick_gate) at=30u
meas tran kick_cascode find v(mon_kick_cascode) at=30u
let core_current_ua = 1e6 * core_current
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua kick_current_na
.endc
.end
