# Wake timer of the buffer filters

The wake timer charges a 1 pF gate capacitor through ten long PMOS devices and moves the input filter from the output to the input when that node crosses an inverter (`wake_filter_precharge.md`). Two versions of it failed before the present one.

## Second inverter leaked at fast_hot

The first cut drove the filter switches from a second inverter of W = 0.84, L = 0.15 (PMOS) and W = 0.42, L = 0.15 (NMOS). While off its input sits at vdd, and at fast_hot the short PMOS leaked 37 nA through its NMOS. With one timer in each buffer the off current rose from 50.7 nA to 124.4 nA, against the 100 nA of off_current_corners (`signoff sim signoff/hueptat.toml off --corner fast_hot --schematic`). An operating point with en low, printing every device's drain current, found the pair in both buffers.

Both devices of that inverter are now W = 0.42, L = 1. It drives only the gates of the two filter switches, so the slower edge costs nothing.

## The stack's gates loaded sleep

The ten stack devices first had their gates on sleep, which adds about 0.7 pF for each buffer to a node that the narrow MR1P in the start-up pulls up alone. ok then fell 18 to 50 ns after en instead of 3 to 9 ns, close to the 0.1 us after which the off bench counts it. A single small PMOS on sleep at the top of a stack with grounded gates kept sleep light, but the stack's inner nodes then held their charge through a short power-down and ended the next wait early. After a 1 us pulse of en the release came 8.0 us after en instead of 11.8 us, and the wake-up grew from 19.7 to 25.4 us at slow_cold (wake_cycle).

The stack's gates now hang on a local copy of sleep (`hold`), made by two W = 0.42, L = 1 inverters in each buffer. ok falls 4.9 ns (typical), 9.4 ns (slow_cold) and 3.0 ns (fast_hot) after en (hand deck on the off bench, `meas` at half the logic supply), and the wake-up after each pulse is within 0.15 us of the others.

| Figure (schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Off current, en driven low | 0.65 nA | 0.43 nA | 50.8 nA |
| Off current, en open | 0.30 nA | 0.075 nA | 50.7 nA |
| Worst wake-up over the ramp and the three pulses | 19.66 us | 19.69 us | 18.46 us |

The lvt mirror and driver devices of the buffers carry most of the off current at fast_hot, M6 of the VREF buffer alone 35 nA.

## One timer for both buffers

The first working version held a copy of the timer in each buffer, twenty devices twice over. The timer is now its own cell, `hueptat_filter_timer`, and both buffers take its two phases as the ports charging and filtering. The filter switches MFI and MFO were L = 0.15 in that version, under the 0.35 um that the IP's devices keep to. They are now L = 0.35 with twice the width (W = 2 nfet in the VPTAT buffer, W = 4 pfet in the VREF buffer), about 1.2 and 2.3 kOhm on.

| Figure (core and start-up extracted) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Off current, en driven low | 0.67 nA | 0.42 nA | 50.79 nA |
| Wake-up to 0.5 mV, switches open | 19.62 us | 18.85 us | 18.71 us |
| Worst wake-up over the ramp and the three pulses | 19.70 us | 18.97 us | 18.73 us |

These come from `signoff sim signoff/hueptat.toml BENCH --corner C` for off, wake and wake_cycle.

## Replaced

The stack timer kept charge on its inner nodes through a short en pulse and released too early on the fast process with high passives. It was replaced by an RC of res_high_po and MIM counted from ok (`wake_filter_timer_rc.md`).
