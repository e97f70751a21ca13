# Power-down in the trim logic

The front end is switched by its `en` pin, which the trim logic drives from a flop. The MCU writes `enable`, a register of its own on the logic's clock, and `en` follows it one edge later, except that once `en` falls it stays low for 1 us (`logic_en_hold.md`). The flop resets to 0, so the front end stays off while the logic is in reset and until the MCU asks for it. `en` reaches its pin through one output buffer and no logic, so it cannot glitch.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with clk |
| code | in | 12 | ADC code, unsigned, 4096·VPTAT/VREF |
| gain | in | 16 | trim gain, unsigned |
| offset | in | 16 | trim offset, two's complement, in 1/16 C |
| enable | in | 1 | MCU register, high for on |
| ok | in | 1 | start-up flag of the analog core, asynchronous |
| temperature | out | 16 | two's complement, 1/16 C |
| ready | out | 1 | high once the front end has been on and ok high for the wake-up count |
| en | out | 1 | to the front end, high for on, 0 in reset |

## Ready

The wake-up count runs while `enable`, `en` and the synchronised `ok` are all high, and clears whenever one of them is low. `ready` is set when the count reaches 3200 cycles (64 us) and clears with it. It clears on `enable` itself rather than on `en`, so it falls at the first edge after `enable` falls, together with `en`. While `en` is low, VREF is 0 V and the ADC has no reference, so the MCU must convert nothing while `ready` is low.

Counted from the edge on which each input changes:

| From | To | Cycles | Time |
|---|---|---|---|
| enable falls | en low | 1 | 20 ns |
| enable rises, en low for 1 us already | en high | 1 | 20 ns |
| enable falls | ready low | 1 | 20 ns |
| ok rises, en high | ready high | 3201 to 3202 (from ok itself) | 64.02 to 64.04 us |
| en rises, synchronised ok already high | ready high | 3200 | 64 us |
| ok falls | ready low | 2 to 3 (from ok itself) | 40 to 60 ns |

We kept the 64 us count and renamed it for the wake-up. The front end holds `ok` low while it is off, so `ok` rises only after `en`, and `ready` comes at least 64 us after `en` rises. That is 14 us beyond the 50 us wake-up limit. If `ok` stays high through a drop of `enable`, the count restarts on `en`, and `ready` rises 3200 cycles (64 us) after `en` returns. The wake rows measure the front end's own wake-up against the 50 us limit.

## Testbench

`bench/logic_tb.sv` keeps its checks of the arithmetic and of `ok`, and adds these on `enable`:

- `enable` moving in reset, both at the start and in the reset during operation, with `en` held at 0;
- `enable` falling 3200, 3199, 3000, 1600, 2, 1 and 0 cycles before `ready` is due, and 1 and 200 cycles after it rose, each followed by a power cycle in which `ok` falls about 0.2 us after `en`, stays low for 5 us, and rises about 3 us after `en` returns;
- drops of `enable` of one to three cycles with `ok` held high, 3100, 1600, 1 and 0 cycles before `ready` is due and one cycle after it rose;
- `enable` low for 64 us with `ok` held high, where `ready` must stay low;
- a monitor, three quarters into every period, which requires `en` to follow the `enable` of the last edge within the hold's rule (0 in reset), and `ready` to be low whenever `en` or that `enable` is low.

The checks of the hold and the present figures are in `logic_en_hold.md`.

The bench computes the due edge of `ready` from the edges on which it moved its own inputs: 3200 periods after the later of the edge that raises `en` and the second edge after `ok` rises. The delays of `ok` are stand-ins, since no front end is simulated here. `bench/reset_tb.sv` counts `en` among the unknown output bits, releases reset with `enable` low, and stops before printing its figure when `en` is high at any of its three points.

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 1546 |
| monitored_edges | 74540 |
| unknown_outputs (reset test) | 0 |

These come from `signoff sim signoff/hueptat.toml logic --corner typical` and the same for `reset`, in Icarus with the real-number model at its typical parameters.

`tests/test_logic_bench.py` shows that the bench catches these slips of the new logic, besides the earlier ten:

| Slip | Caught by |
|---|---|
| `en` assigned from `enable` with no flop | the monitor, first in reset |
| `en` resetting to 1 | the check in reset and the monitor (the reset test also stops) |
| `en` reset only at a clock edge | the check just after reset is asserted in operation |
| ready and the count ignoring `enable` | the power-down checks and the monitor |
| ready clearing on `en`, one edge late | the power-down checks and the monitor |
| the count restarting on `enable` but not on `ok` | the checks of `ok` |
| ready clearing on `enable` while the count holds | the return of `enable` with `ok` high, and the brief drops |

## Flow

`enable` is timed with the words (4 ns of input delay at most, 1 ns at least). `en` has no capturing clock in the analog macro, so it keeps the 4 ns output budget of the other outputs, which only bounds it within the period, and drives 50 fF for its route to the macro. Its path is a dfrtp_1 and the output buffer, with 13.08 ns of setup slack at the slow corner.

| Figure | Value |
|---|---|
| setup_slack_ns | 1.020 |
| hold_slack_ns | 0.191 |
| route_violations | 0 |
| cells (tap cells counted, fill excluded) | 1149 |
| area_um2 of those cells | 9657 |

These come from `signoff sim signoff/hueptat.toml flow --corner typical` on the routed layout, 107 s on two threads, and a run of `bash flow/run.sh` gave the same figures. The worst setup path is still gain into the product, which the power-down does not touch, and its slack moved from 1.297 ns with the placement. The curvature stage later changed these figures (`logic_trim_correction.md`).
