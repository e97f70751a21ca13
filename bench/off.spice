* Hueptat power-down: supply current, outputs and ok with en driven low and with en left open
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice

.param vdd=1.8

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
* High at the operating point, falling at 10 us with a 1 ns edge. The point at 10.1 us puts a
* time step where the count of ok starts.
venable enable 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 10.1u 0)
xenable enable en logic 0 enable_drive

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

xdut vdd 0 en vptat vref ok hueptat

* EN LEFT OPEN
* A second copy on its own supply has nothing on en but its own pin and wire, as when the
* logic's domain is powered down, so only its weak pull-down holds it off.
vsupply_open supply_open 0 {vdd}
rsupply_open supply_open vdd_open 1
xadcptat_open vptat_open capptat_open track reset logic 0 adc_load
xadcref_open vref_open capref_open track reset logic 0 adc_load
xopen vdd_open 0 en_open vptat_open vref_open ok_open hueptat

.control
set num_threads=1
save i(vsupply) i(vsupply_open) vptat vref ok logic xdut.xfrontend.xbufptat.filter xdut.xfrontend.xbufref.filter
tran 10n 60u 0 50n

* OFF CURRENT, 40 TO 50 US AFTER EN FALLS
* A single time point rings by about 100 nA, so the current is averaged over the window.
meas tran supply_off avg i(vsupply) from=50u to=60u
meas tran supply_open avg i(vsupply_open) from=50u to=60u
let off_current_na = -1e9 * supply_off
let open_current_na = -1e9 * supply_open

* OUTPUTS
* The off level is the highest output from 10 us after en falls. off_fall_us is the last time
* after en falls at which either output is still above 10 mV.
let highest = (v(vptat) gt v(vref)) * v(vptat) + (v(vptat) le v(vref)) * v(vref)
meas tran off_highest max highest from=20u to=60u
let off_outputs_mv = 1000 * off_highest
let off_fall_us = 1e6 * vecmax(time * (highest gt 10m) * (time gt 10u)) - 10

* INPUT FILTERS
let filter_ptat = v(xdut.xfrontend.xbufptat.filter)
let filter_ref = v(xdut.xfrontend.xbufref.filter)
let filter_highest = (filter_ptat gt filter_ref) * filter_ptat + (filter_ptat le filter_ref) * filter_ref
meas tran off_filter_highest max filter_highest from=20u to=60u
let off_filter_mv = 1000 * off_filter_highest

* OK
* ok reads high above half the logic supply. The count starts 0.1 us after en falls, five
* periods of the trim logic's clock.
let ok_high = v(ok) gt 0.5 * v(logic)
let ok_off = ok_high * (time gt 10.1u)
let ok_off_s = integ(ok_off)
let off_ok_high_us = 1e6 * ok_off_s[length(ok_off_s) - 1]
print off_current_na open_current_na off_outputs_mv off_filter_mv off_fall_us off_ok_high_us
.endc
.end
