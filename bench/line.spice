* Hueptat line regulation, 1.62 to 1.98 V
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

* MIRROR MONITOR
xmirrormon vdd xdut.pgate xdut.xfrontend.pcasc xdut.xfrontend.xmirror.mid2a
+ xdut.xfrontend.xmirror.mid2b xdut.xfrontend.xmirror.mid2c xdut.xfrontend.vbg
+ xdut.xfrontend.xmirror.mid3a hueptat_mirror_monitor

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save vptat vref xdut.pgate xdut.xfrontend.xcore.d1 xdut.xfrontend.xmirror.mid2a vdd xdut.xfrontend.vbg
save mon_core mon_kick_gate mon_kick_cascode xdut.xfrontend.xmirror.mid1
save @m.xmonitor.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmirrormon.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmirrormon.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vsupply 1.62 1.98 0.01
let vref_change_mv = 1000 * (vecmax(v(vref)) - vecmin(v(vref)))
let vptat_change_mv = 1000 * (vecmax(v(vptat)) - vecmin(v(vptat)))
let icore = v(mon_core)
let core_change_pct = 100 * (vecmax(icore) - vecmin(icore)) / icore[18]
let vref_v = v(vref)[18]
let vptat_v = v(vptat)[18]

* HEADROOM AT 1.62 V
* MP2A and MC2A, with vdsat from their replicas
let vdsat_mp2 = @m.xmirrormon.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_mc2 = @m.xmirrormon.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mn1_vds_mv = 1000 * v(xdut.xfrontend.xcore.d1)[0]
let mnc1_vds_mv = 1000 * (v(xdut.pgate)[0] - v(xdut.xfrontend.xcore.d1)[0])
let mp2_margin_mv = 1000 * (v(vdd)[0] - v(xdut.xfrontend.xmirror.mid2a)[0] - abs(vdsat_mp2[0]))
let mc2_margin_mv = 1000 * (v(xdut.xfrontend.xmirror.mid2a)[0] - v(xdut.xfrontend.vbg)[0] - abs(vdsat_mc2[0]))

print vref_change_mv vptat_change_mv core_change_pct vref_v vptat_v
let mc1_margin = v(xdut.xfrontend.xmirror.mid1) - v(xdut.pgate) - abs(@m.xmonitor.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc1_margin_mv = 1000 * vecmin(mc1_margin)
print mn1_vds_mv mnc1_vds_mv mp2_margin_mv mc2_margin_mv mc1_margin_mv

* CORE AND KICK CURRENTS
let core_current_ua = 1e6 * icore[18]
let kick_current_na = 1e9 * vecmax(abs(v(mon_kick_gate)) + abs(v(mon_kick_cascode)))
print core_current_ua kick_current_na
.endc
.end
