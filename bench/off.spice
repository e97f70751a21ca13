* Hueptat power-down: supply current, outputs and ok while en is low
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
* High at the operating point, falling at 10 us with a 1 ns edge.
venable enable 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
xenable enable en logic 0 enable_drive

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

xdut vdd 0 en vptat vref ok hueptat

.control
set num_threads=1
save i(vsupply) vptat vref ok en
tran 10n 60u 0 50n
meas tran supply_avg avg i(vsupply) from=50u to=60u
let off_current_na = -1e9 * supply_avg
meas tran vptat_off max v(vptat) from=20u to=60u
meas tran vref_off max v(vref) from=20u to=60u
print off_current_na vptat_off vref_off
.endc
.end
