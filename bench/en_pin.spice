* Hueptat en pin current, driven high and low from the corner's supply and from a 1.62 V logic rail
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice

.param vdd=1.8
.param low_rail=1.62

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}
vlogic_low logic_low 0 {low_rail}

* ENABLE
* High at the operating point and falling at 50 us with a 1 ns edge. Each pin current is read
* by a 0 V source between the drive and the pin, positive into the pin.
venable enable 0 pwl(0 {vdd} 50u {vdd} 50.001u 0)
venable_low enable_low 0 pwl(0 {low_rail} 50u {low_rail} 50.001u 0)
xenable enable drive logic 0 enable_drive
xenable_low enable_low drive_low logic_low 0 enable_drive
vpin drive en 0
vpin_low drive_low en_low 0

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load
xadcptat_low vptat_low capptat_low track reset logic 0 adc_load
xadcref_low vref_low capref_low track reset logic 0 adc_load

* The second copy shares the supply and takes en from a 1.62 V domain. At slow_cold that
* rail is the supply itself.
xdut vdd 0 en vptat vref ok hueptat
xdut_low vdd 0 en_low vptat_low vref_low ok_low hueptat

.control
set num_threads=1
save i(vpin) i(vpin_low) ok ok_low
tran 10n 100u 0 50n

* PIN CURRENT, AVERAGED OVER 15 US
* Driven high: 30 to 45 us, with the IP running. Driven low: 35 to 50 us after en falls.
meas tran pin_high avg i(vpin) from=30u to=45u
meas tran pin_low avg i(vpin) from=85u to=100u
meas tran pin_high_1v62 avg i(vpin_low) from=30u to=45u
meas tran pin_low_1v62 avg i(vpin_low) from=85u to=100u
meas tran ok_on find v(ok) at=45u
meas tran ok_on_1v62 find v(ok_low) at=45u
let pin_high_na = 1e9 * abs(pin_high)
let pin_low_na = 1e9 * abs(pin_low)
let pin_high_1v62_na = 1e9 * abs(pin_high_1v62)
let pin_low_1v62_na = 1e9 * abs(pin_low_1v62)

* WORST OF THE FOUR
let worst = pin_high_na
let worst = (pin_low_na gt worst) * pin_low_na + (pin_low_na le worst) * worst
let worst = (pin_high_1v62_na gt worst) * pin_high_1v62_na + (pin_high_1v62_na le worst) * worst
let worst = (pin_low_1v62_na gt worst) * pin_low_1v62_na + (pin_low_1v62_na le worst) * worst
let en_pin_na = worst
print pin_high_na pin_low_na pin_high_1v62_na pin_low_1v62_na en_pin_na ok_on ok_on_1v62
.endc
.end
