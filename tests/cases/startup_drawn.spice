* Core current after a 10 us supply ramp, schematic core with the start-up cell
.include ../../build/xschem/hueptat_core.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

xcore vdd 0 pgate pcasc hueptat_core
xstartup vdd 0 pgate pcasc ok hueptat_startup

.control
set num_threads=1
save vdd ok @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[id]
tran 10n 60u 0 20n uic
let core = @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[id]
meas tran core_50us find core at=50u
meas tran core_final find core at=60u
meas tran ok_50us find v(ok) at=50u
let core_current_ua = 1e6 * core_50us
let core_settle_us = 1e6 * vecmax(time * (abs(core - core_final) gt 0.01 * core_final))
let ok_high = ok_50us gt 0.9 * v(vdd)[length(time) - 1]
print core_current_ua core_settle_us ok_high
.endc
.end
