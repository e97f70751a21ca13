* Hueptat sampling of both outputs onto reset 2 pF capacitors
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

* SWITCH TIMING
* Reset ends at 2 us and both switches close at 3 us, so the figures count from 3 us.
vreset reset 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vtrack track 0 pwl(0 0 3u 0 3.001u {vdd})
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

* SETTLING AT THE SIGN-OFF TOLERANCES
option reltol=1e-5 vntol=1e-7
tran 1n 33u 0 5n
meas tran vptat_final find v(capptat) at=33u
meas tran vref_final find v(capref) at=33u
let vptat_settle_us = 1e6 * vecmax(time * (abs(v(capptat) - vptat_final) gt 0.5m)) - 3
let vref_settle_us = 1e6 * vecmax(time * (abs(v(capref) - vref_final) gt 0.5m)) - 3

* RECOVERY INTO 5 MV
* Both outputs overshoot and ring after the switch closes, so the first entry into the band is
* only a pass through it. Recovery is taken at the last sample outside the band.
let vptat_recovery_us = 1e6 * vecmax(time * (abs(v(capptat) - vptat_final) gt 5m)) - 3
let vref_recovery_us = 1e6 * vecmax(time * (abs(v(capref) - vref_final) gt 5m)) - 3

* CORE AND KICK CURRENTS
meas tran core_current find v(mon_core) at=33u
meas tran kick_gate find v(mon_kick_gate) at=33u
meas tran kick_cascode find v(mon_kick_cascode) at=33u
let core_current_ua = 1e6 * core_current
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua kick_current_na

* SAME RUN TEN TIMES TIGHTER
option reltol=1e-6 vntol=1e-8
tran 1n 33u 0 5n
meas tran vptat_final_tight find v(capptat) at=33u
meas tran vref_final_tight find v(capref) at=33u
let vptat_tight_us = 1e6 * vecmax(time * (abs(v(capptat) - vptat_final_tight) gt 0.5m)) - 3
let vref_tight_us = 1e6 * vecmax(time * (abs(v(capref) - vref_final_tight) gt 0.5m)) - 3
let shift_ptat = abs(vptat_tight_us - tran1.vptat_settle_us)
let shift_ref = abs(vref_tight_us - tran1.vref_settle_us)
let tolerance_shift_us = (shift_ptat gt shift_ref) * shift_ptat + (shift_ptat le shift_ref) * shift_ref
setplot tran1
print vptat_settle_us vref_settle_us vptat_recovery_us vref_recovery_us vptat_final vref_final
setplot tran2
print tolerance_shift_us
.endc
.end
