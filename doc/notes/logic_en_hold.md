# Minimum off time of en

The trim logic holds `en` low for at least 1 us once it falls. A 6-bit counter, `low_count`, counts the clock edges since `en` fell and stops at 49. `en` rises at the first edge that sees `enable` high once the counter has stopped. When `enable` comes back early, `en` is therefore low for exactly 50 periods (1 us at 50 MHz), and when `enable` stays low for longer, `en` rises one edge after `enable` as before. Drops of `enable` inside the hold do not restart it.

Reset clears the counter, so `en` also stays low for 50 edges after the release, counted from the last edge in reset. A reset shorter than 1 us in operation can then never make a short pulse on `en` either.

Six bits is the smallest counter that reaches 49. The hold is a count of edges, so a clock faster than 50 MHz shortens it in proportion.

## Why 1 us

`en` used to follow `enable` one edge later, so clearing `enable` for two or three cycles sent a 40 to 60 ns pulse to the front end. A pulse of 35 to 70 ns fires the start-up's kick, but the filter timer's inner nodes keep their charge and end its wait at 5 to 7 us instead of about 14 us. The wake-up then reached 37.9 us at slow_cold and 45.4 us at ff, high passives, -40 C, 1.98 V, against 18.9 and 39.7 us from a clean start (design review P1). Emptying every node of the timer while asleep is the front end's part of that fix, and the front end must still meet its wake-up after any pulse down to 20 ns.

We chose 1 us because it is the shortest pulse of `en` that the `wake_cycle` bench covers (row wake_up_cycled), so that the logic makes no off time shorter than one the transistor benches have run. It costs the MCU under 2% of the 64 us wake-up count.

## Ready

The wake-up count now also clears while `en` is low. `ready` still falls at the first edge after `enable` falls, together with `en`, and rises 3200 edges after the later of `en` rising and the synchronised `ok` rising. The row off_ok_high holds `ok` low from 0.1 us after `en` falls, so `ok` normally falls in every hold and the count waits for it. The term in `en` covers an `ok` that stays high through a hold, where the count would otherwise start on `enable` and end up to 49 edges early.

| From | To | Cycles | Time |
|---|---|---|---|
| en falls, or the last edge in reset | en may rise again | 50 | 1 us |
| enable rises, en low for 1 us already | en high | 1 | 20 ns |
| enable falls | en and ready low | 1 | 20 ns |
| en rises, synchronised ok already high | ready high | 3200 | 64 us |
| ok rises, en high | ready high | 3201 to 3202 (from ok itself) | 64.02 to 64.04 us |

## Testbench

`bench/logic_tb.sv` checks the hold in these ways:

- a monitor at every edge, which requires `en` to be low in reset and after an edge that saw `enable` low, and otherwise to be high if it was high before the edge or has been low for 1 us, counted from the edge on which it fell or the last edge in reset;
- every rise of `en` is measured against its fall and must come at least 1 us later, and the shortest is printed as `en_low_min_ns` (row en_low_time), while a run in which `en` never rises fails and prints no figure;
- `enable` cleared for 1, 2, 3, 25 (0.5 us), 49, 50, 51 and 100 cycles from `ready` high, once with `ok` held high and once with a stand-in `ok` that falls 0.2 us after `en` and rises 3 us after `en` returns, each checking that `en` and `ready` fall at the first edge, that `en` rises exactly at the first edge allowed, and that `ready` rises once, exactly at its due edge;
- two drops of `enable` inside one hold, and `en` high for a single edge between two holds;
- the brief drops at several phases of the count and both releases from reset, which now wait for `en`.

A missed edge in the sequence is counted as a failure instead of stopping the run, and the wait for the model's wake-up is bounded, so that a slip which moves `en` gives failures rather than a stopped run.

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 2610 |
| en_rises | 37 |
| en_low_min_ns | 1000.000 |
| monitored_edges | 137209 |
| unknown_outputs (reset test) | 0 |

These come from `signoff sim signoff/hueptat.toml logic` and the same for `reset`, in Icarus with the real-number model at its typical parameters.

`tests/test_logic_bench.py` shows that the bench catches these slips of the hold:

| Slip | Caught by |
|---|---|
| no hold, `en` follows `enable` | the low-time check and the monitor, first after the release |
| hold one edge short or one edge long | the monitor and the release checks |
| `en` rising after the hold with `enable` low | the monitor, while `enable` stays low |
| hold restarted while `enable` is low | the rise check after `enable` returns with `ok` high |
| counter not cleared while `en` is high | the low-time check at the first short drop of `enable` |
| counter not reset, or reset to the end of the hold | the monitor and the low-time check after the release |
| counter five bits wide | the release check, since `en` never rises |
| wake-up count ignoring `en` | the readiness checks after reset and with `ok` held high |

## Flow

| Figure (`signoff sim signoff/hueptat.toml flow`, routed) | Value |
|---|---|
| setup_slack_ns | 1.286 |
| hold_slack_ns | 0.199 |
| route_violations | 0 |
| cells (tap cells counted, fill excluded) | 2634 |
| area_um2 of those cells | 21866 |
| run time on two threads | 229 s |

The hold adds 56 cells and 394 um2 to the figures in `logic_trim_correction.md`. The worst setup path is still in the arithmetic. An OpenSTA session on the same routed netlist and SPEF, with the flow's constraints, gave 14.74 ns of setup slack from `enable` into the `en` flop and 17.18 ns into the counter at the slow corner, 11.96 ns on the `en` output, and 1.04 ns of hold slack from `enable` at the fast corner.
