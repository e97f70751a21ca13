* Hueptat noise of one sampled reading, both switches closed
.include ../spice/hueptat.spice
.include adc_load.spice
.include enable_drive.spice

.param vdd=1.8
.param ratio=0.45

* SUPPLY
* .noise aborts without an AC magnitude on its input source. Only the output noise is used.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
venable enable 0 {vdd}
xenable enable en logic 0 enable_drive

* ADC LOADS, BOTH SWITCHES CLOSED
vtrack track 0 {vdd}
vreset reset 0 0
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load

xdut vdd 0 en vptat vref ok hueptat

* READING NODES
* The reading noise is taken between capptat and weighted, where weighted is VREF on its
* capacitor times the operating-point ratio, and corner_temp carries the analysis temperature
* to the control block. Both sources only read nodes and make no noise.
eweighted weighted 0 capref 0 {ratio}
bcorner corner_temp 0 v=temper

* KLU has no noise analysis, so the sparse solver is set here in case KLU is made the default.
.option sparse

.control
set num_threads=1

* OPERATING POINT
op
let ratio_op = v(capptat) / v(capref)
let low = v(corner_temp) - 0.5
let high = v(corner_temp) + 0.5
set ratio_op = $&ratio_op
set low = $&low
set high = $&high
alter eweighted gain = $ratio_op

* NOISE BAND
* The band starts at 1 Hz, because slower noise shows as drift between readings taken a
* second or more apart rather than as noise on one reading.
noise v(capptat, weighted) vsupply dec 20 1 1g
let total = 1e6 * onoise_total
set reading_uv = $&total
noise v(capptat) vsupply dec 20 1 1g
let total = 1e6 * onoise_total
set vptat_uv = $&total
noise v(capref) vsupply dec 20 1 1g
let total = 1e6 * onoise_total
set vref_uv = $&total

* SLOPE OF THE READING
dc temp $low $high 1
let reading_ratio = $ratio_op
let reading_slope_uv_k = 1e6 * ((v(capptat)[1] - v(capptat)[0]) - reading_ratio * (v(capref)[1] - v(capref)[0]))

* IN KELVIN
let reading_noise_uv = $reading_uv
let vptat_noise_uv = $vptat_uv
let vref_noise_uv = $vref_uv
let reading_noise_k = reading_noise_uv / reading_slope_uv_k
print reading_noise_k reading_noise_uv vptat_noise_uv vref_noise_uv reading_slope_uv_k reading_ratio
.endc
.end
