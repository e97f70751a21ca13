# Slow band of the trimmed-noise figure

The trimmed-noise figure splits each reading's noise at the window of its averaging group (one over count times spacing). Noise above the window is divided by the count, and noise below it counts whole. The first version ran the slow band as `noise ... dec 20 1 $window`. Its known-answer test on the stand-in noise cells read 0.403 C against 0.419 C expected, while the full-band figure at -40 C agreed within 0.3%.

A `dec` sweep stops at its last point below the stop frequency. With 20 points a decade from 1 Hz, a 6.25 kHz window ended at 5.62 kHz, which cut the stand-in's slow share from 0.238 to 0.218 and made the figure optimistic by 4%.

The slow band now starts at the window divided by a whole number of twentieths of a decade, just under 1 Hz, so that its last point falls on the window itself. The test then agrees within 2%.
