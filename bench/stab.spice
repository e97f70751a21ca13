* Hueptat buffer loop gain in the follower connection, switch open and closed
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice
.include monitor.spice

.param vdd=1.8
.param closed=0

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
venable enable 0 {vdd}
xenable enable en logic 0 enable_drive

* ADC LOADS
vtrack track 0 {vdd * closed}
vreset reset 0 {vdd * (1 - closed)}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

* LOOP PROBES
* Each follower loop is cut between the output and the inverting input by a 0 V source
* and fed by a current source there, for the two injections of Tian's method.
vprobeptat fbp vptat dc 0 ac 0
iprobeptat 0 fbp dc 0 ac 0
vproberef fbr vref dc 0 ac 0
iproberef 0 fbr dc 0 ac 0

* The core loop is cut between its diode side and the mirror gates the same way.
vprobecore pgate pdiode dc 0 ac 0
iprobecore 0 pgate dc 0 ac 0

xdut vdd 0 en vptat vref ok fbp fbr pgate pdiode hueptat_frontend

* CURRENT MONITOR
xmonitor vdd xdut.xcore.a xdut.xcore.b pgate xdut.pcasc xdut.xmirror.mid1
+ xdut.xstartup.kick xdut.xstartup.sense xdut.xstartup.pbias
+ mon_core mon_kick_gate mon_kick_cascode mon_sense mon_pull hueptat_monitor

.control
set num_threads=1

* CORE AND KICK CURRENTS
op
let core_current_ua = 1e6 * v(mon_core)
let kick_current_na = 1e9 * (abs(v(mon_kick_gate)) + abs(v(mon_kick_cascode)))
print core_current_ua kick_current_na

* CORE LOOP
alter vprobecore acmag = 1
ac dec 40 10 1g
let tv = -v(pdiode) / v(pgate)
set voltage_run = $curplot
alter vprobecore acmag = 0
alter iprobecore acmag = 1
ac dec 40 10 1g
alter iprobecore acmag = 0
let iv = i(vprobecore)
let loop = ({$voltage_run}.tv * iv + iv - 1) / ({$voltage_run}.tv * (1 - iv) + 2 - iv)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac core_ugf when loop_db=0 fall=1
meas ac core_phase find loop_deg when loop_db=0 fall=1
let core_pm_deg = 180 + core_phase
let core_ugf_khz = core_ugf / 1e3
let core_loop_gain_db = loop_db[0]
print core_pm_deg core_ugf_khz core_loop_gain_db

foreach state 0 1
  alterparam closed = $state
  reset

  * VPTAT LOOP
  * Middlebrook's Tv and Ti combine as T = (Tv Ti - 1) / (Tv + Ti + 2). Ti = iv / (1 - iv) is
  * multiplied through, since iv is exactly 1 where the inverting input draws no current.
  alter vprobeptat acmag = 1
  ac dec 40 10 1g
  let tv = -v(vptat) / v(fbp)
  set voltage_run = $curplot
  alter vprobeptat acmag = 0
  alter iprobeptat acmag = 1
  ac dec 40 10 1g
  alter iprobeptat acmag = 0
  let iv = i(vprobeptat)
  let loop = ({$voltage_run}.tv * iv + iv - 1) / ({$voltage_run}.tv * (1 - iv) + 2 - iv)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ptat_ugf when loop_db=0 fall=1
  meas ac ptat_phase find loop_deg when loop_db=0 fall=1
  let margin = 180 + ptat_phase
  set ptat_pm_$state = $&margin
  set ptat_ugf_$state = $&ptat_ugf

  * VREF LOOP
  alter vproberef acmag = 1
  ac dec 40 10 1g
  let tv = -v(vref) / v(fbr)
  set voltage_run = $curplot
  alter vproberef acmag = 0
  alter iproberef acmag = 1
  ac dec 40 10 1g
  alter iproberef acmag = 0
  let iv = i(vproberef)
  let loop = ({$voltage_run}.tv * iv + iv - 1) / ({$voltage_run}.tv * (1 - iv) + 2 - iv)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ref_ugf when loop_db=0 fall=1
  meas ac ref_phase find loop_deg when loop_db=0 fall=1
  let margin = 180 + ref_phase
  set ref_pm_$state = $&margin
  set ref_ugf_$state = $&ref_ugf
end

* SMALLER MARGIN OF OPEN AND CLOSED
let ptat_pm_open_deg = $ptat_pm_0
let ptat_pm_closed_deg = $ptat_pm_1
let ref_pm_open_deg = $ref_pm_0
let ref_pm_closed_deg = $ref_pm_1
let ptat_pm_deg = (ptat_pm_open_deg lt ptat_pm_closed_deg) * ptat_pm_open_deg + (ptat_pm_open_deg ge ptat_pm_closed_deg) * ptat_pm_closed_deg
let ref_pm_deg = (ref_pm_open_deg lt ref_pm_closed_deg) * ref_pm_open_deg + (ref_pm_open_deg ge ref_pm_closed_deg) * ref_pm_closed_deg
let ptat_ugf_closed_mhz = $ptat_ugf_1 / 1e6
let ref_ugf_closed_mhz = $ref_ugf_1 / 1e6
print ptat_pm_deg ref_pm_deg ptat_pm_open_deg ptat_pm_closed_deg ref_pm_open_deg ref_pm_closed_deg
print ptat_ugf_closed_mhz ref_ugf_closed_mhz
.endc
.end
