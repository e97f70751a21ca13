* Hueptat temperature sweep with two-point and one-point trims
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice
.include trim_constants.spice

.param vdd=1.8

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
* en comes from a logic domain on the lowest rail, so at 1.98 V it sits 0.36 V below vdd.
vdomain domain 0 1.62
venable enable 0 1.62
xenable enable en domain 0 enable_drive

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

* OFF SWITCH MONITOR
xswitches vdd xdut.xfrontend.awake xdut.xfrontend.sleep xdut.pgate xdut.xfrontend.pcasc
+ xdut.xfrontend.c xdut.xfrontend.xcore.b xdut.xfrontend.vp xdut.xfrontend.vbg
+ leak_pgate leak_pcasc leak_c leak_b leak_vp leak_vbg hueptat_switch_monitor

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save vptat vref xdut.xfrontend.xcore.d1 mon_core
save mon_kick_gate mon_kick_cascode
save leak_pgate leak_pcasc leak_c leak_b leak_vp leak_vbg
save ok vdd mon_sense mon_pull xdut.pgate xdut.xfrontend.xmirror.mid1 xdut.xfrontend.vp
save @m.xmonitor.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save xdut.xfrontend.vbg xdut.xfrontend.xmirror.mid2a xdut.xfrontend.xmirror.mid2b xdut.xfrontend.xmirror.mid2c
save @m.xmirrormon.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmirrormon.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmirrormon.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmirrormon.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmirrormon.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmirrormon.xmc2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmirrormon.xmp3a.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xmirrormon.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id]

* SWEEP AT THE ROW SUPPLY
* Newton from the previous point rarely converges here, so nearly every temperature point is
* rebuilt by gmin stepping. The sweep runs in 5 C steps, and 27 C, which the one-point trim
* needs, is its own point.
dc temp -40 85 5
let t = vector(26) * 5 - 40
let vp = v(vptat)
let vr = v(vref)
let icore = v(mon_core)
let ikick = abs(v(mon_kick_gate)) + abs(v(mon_kick_cascode))
let isense = abs(v(mon_sense))
let ipull = abs(v(mon_pull))
let ok_share = v(ok) / v(vdd)
let vds_mn1 = v(xdut.xfrontend.xcore.d1)
let mc1_margin = v(xdut.xfrontend.xmirror.mid1) - v(xdut.pgate) - abs(@m.xmonitor.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let unit_gm_id = @m.xmirrormon.xmp3a.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xmirrormon.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id])
* reference branch at 85 C, the last point
let vdd_hot = v(vdd)[25]
let vbg_hot = v(xdut.xfrontend.vbg)[25]
let mid2_hot = vector(3)
let mid2_hot[0] = v(xdut.xfrontend.xmirror.mid2a)[25]
let mid2_hot[1] = v(xdut.xfrontend.xmirror.mid2b)[25]
let mid2_hot[2] = v(xdut.xfrontend.xmirror.mid2c)[25]
let unit_vdsat_hot = vector(3)
let unit_vdsat_hot[0] = abs(@m.xmirrormon.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
let unit_vdsat_hot[1] = abs(@m.xmirrormon.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
let unit_vdsat_hot[2] = abs(@m.xmirrormon.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
let cascode_vdsat_hot = vector(3)
let cascode_vdsat_hot[0] = abs(@m.xmirrormon.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
let cascode_vdsat_hot[1] = abs(@m.xmirrormon.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
let cascode_vdsat_hot[2] = abs(@m.xmirrormon.xmc2c.msky130_fd_pr__pfet_01v8_lvt[vdsat][25])
dc temp 27 27 1
let ratio_room = v(vptat) / v(vref)
let vref_room = v(vref)
let icore_room = v(mon_core)
let vptat_room = v(vptat)
let buffer_offset_room = v(vptat) - v(xdut.xfrontend.vp)

* TRIM POINTS AT NOMINAL SUPPLY
alter vsupply dc = 1.8
dc temp -20 70 90
let ratio_trim = v(vptat) / v(vref)
dc temp 27 27 1
let ratio_trim_room = v(vptat) / v(vref)
setplot dc1

* TWO-POINT TRIM AT -20 AND 70 C
* The trim line comes from the 1.8 V points, so a supply change shows as error.
let ratio = vp / vr
let gain = 90 / (dc3.ratio_trim[1] - dc3.ratio_trim[0])
let tread = -20 + (ratio - dc3.ratio_trim[0]) * gain
let temp_error_c = vecmax(abs(tread - t))
let gain_own = 90 / (ratio[22] - ratio[4])
let tread_own = -20 + (ratio - ratio[4]) * gain_own
let temp_error_own_supply_c = vecmax(abs(tread_own - t))

* ONE-POINT TRIM AT 27 C
let tread_one = (27 + 273.15) * ratio / dc2.ratio_room - 273.15
let temp_error_1pt_c = vecmax(abs(tread_one - t))

* TRIMS OF THE PRODUCT
* The fixed correction is taken on the code, 4096 times the ratio, and its constants come from
* trim_constants.spice. The trim points are the 1.8 V ones in both forms.
let code = 4096 * ratio
let correction = trim_curvature_c * (code - trim_code_cold) * (code - trim_code_hot)
let code_cold = 4096 * dc3.ratio_trim[0]
let code_hot = 4096 * dc3.ratio_trim[1]
let code_room = 4096 * dc4.ratio_trim_room
let correction_cold = trim_curvature_c * (code_cold - trim_code_cold) * (code_cold - trim_code_hot)
let correction_hot = trim_curvature_c * (code_hot - trim_code_cold) * (code_hot - trim_code_hot)
let correction_room = trim_curvature_c * (code_room - trim_code_cold) * (code_room - trim_code_hot)
let gain_corrected = (90 - correction_hot + correction_cold) / (code_hot - code_cold)
let tread_corrected = -20 - correction_cold + (code - code_cold) * gain_corrected + correction
let temp_error_corrected_c = vecmax(abs(tread_corrected - t))
let tread_one_corrected = 27 - correction_room + (code - code_room) * trim_design_gain_c / 4096 + correction
let temp_error_1pt_corrected_c = vecmax(abs(tread_one_corrected - t))

* SWEEP FOR THE TRIM CONSTANTS
* bench/trim_constants.py reads this file from the nominal typical run.
wrdata trim_sweep.txt ratio

* VPTAT
let vptat_min_v = vecmin(vp)
let vptat_max_v = vecmax(vp)
let vptat_span_mv = 1000 * (vptat_max_v - vptat_min_v)
let vptat_slope_uv_k = 1e6 * (vp[25] - vp[0]) / 125
let chord = vp[4] + (vp[22] - vp[4]) * (t + 20) / 90
let vptat_chord_mv = 1000 * vecmax(abs(vp - chord))

* VREF BOX DRIFT
let vref_27_v = dc2.vref_room
let vref_drift_ppm_k = 1e6 * (vecmax(vr) - vecmin(vr)) / (vref_27_v * 125)

* CORE CURRENT
let core_current_ua = 1e6 * dc2.icore_room
let core_current_cold_ua = 1e6 * icore[0]
let core_current_hot_ua = 1e6 * icore[25]

print temp_error_c temp_error_own_supply_c temp_error_1pt_c
print temp_error_corrected_c temp_error_1pt_corrected_c
print vptat_min_v vptat_max_v vptat_span_mv vptat_slope_uv_k vptat_chord_mv
let vptat_27_v = dc2.vptat_room
let ptat_buffer_offset_mv = 1000 * dc2.buffer_offset_room
print vref_27_v vref_drift_ppm_k vptat_27_v ptat_buffer_offset_mv

* START-UP AND CASCODE MARGINS
let kick_current_na = 1e9 * vecmax(ikick)
let sense_ratio_min = vecmin(isense / ipull)
let mn1_vds_vt_min = vecmin(vds_mn1 / (8.617333e-5 * (t + 273.15)))

print core_current_ua core_current_cold_ua core_current_hot_ua
let mc1_margin_mv = 1000 * vecmin(mc1_margin)
let ok_high_min = vecmin(ok_share)
print kick_current_na sense_ratio_min ok_high_min mn1_vds_vt_min mc1_margin_mv

* REFERENCE BRANCH HEADROOM AT 85 C
* The lowest margin of the three units and of the three cascodes, from the nodes of the run
* and the vdsat of replicas at the same terminal voltages.
let unit_margin_hot = vdd_hot - mid2_hot - unit_vdsat_hot
let cascode_margin_hot = mid2_hot - vbg_hot - cascode_vdsat_hot
let reference_unit_margin_mv = 1000 * vecmin(unit_margin_hot)
let reference_cascode_margin_mv = 1000 * vecmin(cascode_margin_hot)
let margins = vector(2)
let margins[0] = reference_unit_margin_mv
let margins[1] = reference_cascode_margin_mv
let reference_headroom_mv = vecmin(margins)
print reference_unit_margin_mv reference_cascode_margin_mv reference_headroom_mv

* MIRROR UNIT INVERSION
* A unit of the PTAT branch stands for every unit on pgate.
let unit_gm_id_cold = unit_gm_id[0]
let unit_gm_id_hot = unit_gm_id[25]
print unit_gm_id_cold unit_gm_id_hot

* OFF SWITCH LEAKAGE AT 85 C
* Leakage is highest at the hot end, so one point there is taken last, with abstol at 1 fA,
* since the default 1 pA is a fifth of a switch's current. reset puts the row supply back and
* clears the 1 pS on every node that a failed gmin step of the sweep can leave behind.
reset
option abstol=1e-15
dc temp 85 85 1
let ileak = abs(v(leak_pgate)) + abs(v(leak_pcasc)) + abs(v(leak_c)) + abs(v(leak_b)) + abs(v(leak_vp)) + abs(v(leak_vbg))
let switch_leakage_na = 1e9 * ileak
print switch_leakage_na
.endc
.end
