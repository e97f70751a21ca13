# Curvature correction and one-point mode in the trim logic

The two-point residual of the ratio is almost all a fixed curvature, so the trim logic adds a correction computed from the code:

    corr(code) = floor(CURVATURE · (code − TRIM_CODE_COLD) · (code − TRIM_CODE_HOT) / 2^CURVATURE_SHIFT)

The constants come from `bench/trim_constants.py`, which reads the nominal typical tempco run at 1.8 V and writes `rtl/hueptat_trim_constants.svh` and `bench/trim_constants.spice` (`make trim-constants`). The design codes are the codes at -20 and 70 C, and the coefficient is the one whose two-point trim has the smallest worst error over -40 to 85 C. The gain of the one-point mode is the slope of that trim. The coefficient is scaled to 13 bits, which sets the shift.

## Pipeline

At ss, -40 C and 1.60 V the 16 by 12 product was already the critical path, and a mode multiplexer in front of it or a second product behind it would not fit the same cycle. We therefore added stages rather than logic per stage:

| Edge | Registers |
|---|---|
| 1 | code, offset, and the gain word or DESIGN_GAIN by `one_point` |
| 2 | gain·code (28 bits) and 4(code − cold)(code − hot) (27 bits signed) |
| 3 | shifted product plus offset (18 bits), correction after the arithmetic shift (24 bits) |
| 4 | their sum (25 bits) saturated to signed 16 bits |

Every code from 0 to 4095 fits the curvature, and the sum is wide enough that nothing wraps before the single saturation at the end. A reading therefore appears four rising edges after its words, where it was two.

The first form multiplied (code − cold) by (code − hot) and that by the signed coefficient. It routed with 0.989 ns of setup slack, but the logic grew from 8050 to 23790 um2 in synthesis (Yosys on the typical Liberty). The general 13 by 13 product took about 9500 um2, and the negative constant took 8700 um2, because its two's complement has a set bit in almost every place. We now square the distance of twice the code from cold + hot, which gives four times the curvature less a constant, and fold the coefficient's sign into that subtraction, so that the constant multiplier sees the magnitude with four set bits. Synthesis then gives 17000 um2.

## Bench

`bench/logic_tb.sv` reads the same constants and computes each expected reading in reals from the formula above. Its streamed check, which presents new words on every edge, first compared the reading with the words of five edges before and failed on every word. The queue of sent words is now read from the fourth edge on.

| Figure (logic bench, RTL and model at typical parameters) | Value |
|---|---|
| failures | 0 |
| checks | 2496 |
| two-point trim codes at -20 and 70 C | 1536, 2090 |
| two-point words | gain 10647, offset -4312 |
| largest two-point reading error, -40 to 85 C, 1.62 to 1.98 V | 0.19 C at 78 C, 1.8 V |
| one-point code at 27 C and offset | 1821, -4314 |
| largest one-point reading error | 0.19 C at 43 C, 1.62 V |

## Flow

The new input `one_point` first had no input delay, and the flow's timing script stopped on the unconstrained port. It is now timed with the other words from the MCU's registers (4 ns at most, 1 ns at least).

| Figure (`bash flow/run.sh`, routed) | Value |
|---|---|
| setup_slack_ns | 1.029 |
| hold_slack_ns | 0.172 |
| route_violations | 0 |
| cells (tap cells counted, fill excluded) | 2578 |
| area_um2 of those cells | 21472 |
| run time on two threads | 236 s |

The worst setup path runs from the held code through the square into the curvature register. The setup slack hardly moved, since each stage now has the whole period.
