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

* TRIMMED READING AT -40 C
* The same reading noise is taken at -40 C, where a reading is made, and at the trim points of
* both trims. Readings are averaged in groups spaced at least 10 us apart, and only noise above
* the group's window, one over count times spacing, is divided by the count. Slower noise counts
* whole. A two-point trim carries its readings into -40 C with weights 110/90 and -20/90, and a
* one-point trim at 27 C with weight 1. A dec sweep stops at its last point below the stop
* frequency, so the slow band starts just under 1 Hz to end exactly on the window.
set read_count = 16
set trim_count = 32
set spacing = 10e-6
set two_point_k2 = 0
set one_point_k2 = 0
foreach at -40 -20 27 70
  if $at = -40
    set count = $read_count
  else
    set count = $trim_count
  end
  option temp = $at
  op
  let ratio_at = v(capptat) / v(capref)
  let low = $at - 0.5
  let high = $at + 0.5
  let window = 1 / ($count * $spacing)
  let band_start = window / 10 ^ (ceil(20 * log10(window)) / 20)
  set ratio_at = $&ratio_at
  set low = $&low
  set high = $&high
  set window = $&window
  set band_start = $&band_start
  alter eweighted gain = $ratio_at
  noise v(capptat, weighted) vsupply dec 20 1 1g
  let total = onoise_total
  set total_v = $&total
  noise v(capptat, weighted) vsupply dec 20 $band_start $window
  let total = onoise_total
  set slow_v = $&total
  dc temp $low $high 1
  let slope = (v(capptat)[1] - v(capptat)[0]) - $ratio_at * (v(capref)[1] - v(capref)[0])
  let full_k2 = ($total_v / slope) ^ 2
  let slow_k2 = ($slow_v / slope) ^ 2
  let averaged_k2 = slow_k2 + (full_k2 - slow_k2) / $count
  if $at = -40
    let reading_noise_cold_k = sqrt(full_k2)
    print reading_noise_cold_k
    let two_point = $two_point_k2 + averaged_k2
    let one_point = $one_point_k2 + averaged_k2
  end
  if $at = -20
    let two_point = $two_point_k2 + (110 / 90) ^ 2 * averaged_k2
    let one_point = $one_point_k2
  end
  if $at = 27
    let two_point = $two_point_k2
    let one_point = $one_point_k2 + averaged_k2
  end
  if $at = 70
    let two_point = $two_point_k2 + (20 / 90) ^ 2 * averaged_k2
    let one_point = $one_point_k2
  end
  set two_point_k2 = $&two_point
  set one_point_k2 = $&one_point
end
let trimmed_noise_2pt_c = 3 * sqrt($two_point_k2)
let trimmed_noise_1pt_c = 3 * sqrt($one_point_k2)
let trimmed_noise_c = max(trimmed_noise_2pt_c, trimmed_noise_1pt_c)
print trimmed_noise_c trimmed_noise_2pt_c trimmed_noise_1pt_c
.endc
.end
