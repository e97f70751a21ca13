* Hueptat temperature reading through both sampling switches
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
venable enable 0 {vdd}
xenable enable en logic 0 enable_drive

* TRACK AND HOLD
* Reset to 0 V until 2 us, track from 3 us to 7 us, read the held value at 8 us.
vreset reset 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vtrack track 0 pwl(0 0 3u 0 3.001u {vdd} 7u {vdd} 7.001u 0)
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
save capptat capref
save mon_core mon_kick_gate mon_kick_cascode
option reltol=1e-5 vntol=1e-7

* TRIM READINGS
option temp=-20
tran 1n 8u 0 5n
meas tran vptat_m20 find v(capptat) at=8u
meas tran vref_m20 find v(capref) at=8u
option temp=70
tran 1n 8u 0 5n
meas tran vptat_70 find v(capptat) at=8u
meas tran vref_70 find v(capref) at=8u

* READINGS
option temp=-40
tran 1n 8u 0 5n
meas tran vptat_m40 find v(capptat) at=8u
meas tran vref_m40 find v(capref) at=8u
option temp=27
tran 1n 8u 0 5n
meas tran vptat_27 find v(capptat) at=8u
meas tran vref_27 find v(capref) at=8u
meas tran core_current find v(mon_core) at=8u
meas tran kick_gate find v(mon_kick_gate) at=8u
meas tran kick_cascode find v(mon_kick_cascode) at=8u
let core_current_ua = 1e6 * core_current
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua kick_current_na
option temp=85
tran 1n 8u 0 5n
meas tran vptat_85 find v(capptat) at=8u
meas tran vref_85 find v(capref) at=8u
.endc
.end
