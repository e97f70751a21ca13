* Hueptat core and start-up alone from a 10 us supply ramp, with the branch and buffer loads on pgate and pcasc
.include monitor.spice

.param vdd=1.8

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 10u {vdd})

* ENABLE
* en ramps with the supply through 10 kOhm from a source of its own, so that the
* supply current is the pair's alone.
venable enable 0 pwl(0 0 10u {vdd})
ren enable en 10k

* CORE, MIRROR AND START-UP
* pdiode joins pgate, as at the top level. The branch units of the mirror array drain
* into vdd and carry no current, so that the supply current is the core's alone.
xcore vdd 0 pgate pcasc pgate c awake sleep hueptat_core
xmirror vdd pgate pcasc c pgate vdd vdd hueptat_mirror
xstartup vdd 0 pgate pcasc ok en awake sleep hueptat_startup

* LOADS
* Each of the two branches and two buffers puts its mirror gates and wiring on pgate and
* pcasc, about 0.5 pF on each line in all.
cpgate pgate 0 0.5p
cpcasc pcasc 0 0.5p

* CURRENT MONITOR
xmonitor vdd xcore.a xcore.b pgate pcasc xmirror.mid1 xstartup.kick xstartup.sense xstartup.pbias
+ mon_core mon_kick_gate mon_kick_cascode mon_sense mon_pull hueptat_monitor

.control
set num_threads=1
save i(vsupply) mon_core mon_kick_gate mon_kick_cascode
tran 10n 50u 0 20n uic

* PAIR SUPPLY CURRENT
let supply_ua = -1e6 * i(vsupply)
meas tran core_current_ua find supply_ua at=50u

* LAST TIME OUTSIDE 1 PERCENT
let outside = abs(supply_ua - core_current_ua) gt 0.01 * abs(core_current_ua)
let settle_us = 1e6 * vecmax(time * outside)

* MN0 AND KICK AT 50 US
meas tran mn0_current find v(mon_core) at=50u
meas tran kick_gate find v(mon_kick_gate) at=50u
meas tran kick_cascode find v(mon_kick_cascode) at=50u
let mn0_current_ua = 1e6 * mn0_current
let kick_current_na = 1e9 * (abs(kick_gate) + abs(kick_cascode))
print core_current_ua settle_us mn0_current_ua kick_current_na
.endc
.end
