# Trim logic

`rtl/hueptat_trim.sv` turns the MCU's ADC code into temperature in 1/16 C with the two trim words that the MCU writes, and raises `ready` once the analog front end has been running for 64 us. It runs on a 50 MHz clock.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with clk |
| code | in | 12 | ADC code, unsigned, 4096·VPTAT/VREF |
| gain | in | 16 | trim gain, unsigned |
| offset | in | 16 | trim offset, two's complement, in 1/16 C |
| ok | in | 1 | start-up flag of the analog core, asynchronous |
| temperature | out | 16 | two's complement, 1/16 C |
| ready | out | 1 | high once ok has been high for 64 us |

The power-down mode later added `enable` and `en`, and `ready` now also waits for `enable` (`logic_power_down.md`).

The curvature correction and the one-point mode later added `one_point`, a third and fourth pipeline stage and the correction to the sum, so the arithmetic and the bench figures below are those of the first version (`logic_trim_correction.md`).

The ports are declared as plain vectors. Yosys writes `input signed` into its netlist for a signed port, and OpenSTA's Verilog reader stops on it (STA-0171), so the signed view is taken inside the module with `$signed`.

## Arithmetic

The first stage registers the 28-bit product gain·code and holds the offset beside it. The second stage adds the offset to the product shifted right by 12 and saturates the sum to signed 16 bits:

    temperature = clamp(floor(gain·code / 4096) + offset, -32768, 32767)

The sum is 18 bits wide and signed, and the shifted product is widened with zeros before it is made signed, so that the offset is sign-extended. A reading appears two rising edges after its words. Because the shifted product is never negative, the sum never falls below -32768, and the low bound is only reached with a zero product and an offset of -32768.

The MCU takes codes c1 and c2 at -20 and 70 C and writes

    gain = round(16 · 90 · 4096 / (c2 - c1))
    offset = round(16 · (-20) - gain · c1 / 4096 + 1/2)

where the half count makes up for the truncation of the shifted product.

## Ready

`ok` passes through two flops. While the synchronised `ok` is high a 12-bit counter runs, and `ready` is set after 3200 cycles (64 us). When the synchronised `ok` falls, the counter and `ready` clear at the next edge, so every return of `ok` starts a full 64 us again. After reset, `ready` therefore rises 3201 to 3202 cycles after `ok` rises.

## Testbench

`bench/logic_tb.sv` drives the logic with the real-number model at its typical parameters and counts failed checks. Every expected reading is computed in real arithmetic from the words, never from the logic's expression. The bench covers:

- codes 0, 1, 1410, 1798, 2162 and 4095 with the trim words, and with gains 0, 1, 65535 and offsets -32768, -1, 0, 1, 32767;
- saturation at the high end, and the low bound;
- 400 random words from a fixed seed, and 200 words that change on every edge;
- readings from -40 to 85 C in 1 C steps at 1.62, 1.8 and 1.98 V after a trim at 1.8 V, each held to the temperature within the specification's 2.0 C;
- `ready` staying low without `ok`, rising 64 us after `ok`, falling within three cycles when `ok` drops, and counting the full 64 us again after a drop of 300 ns in mid-count;
- reset in operation, which clears both outputs at once.

It prints `failures`, the number of checks, and the largest reading error with its temperature and supply.

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 1473 |
| trim codes at -20 and 70 C | 1536, 2090 |
| trim words | gain 10647, offset -4312 |
| largest reading error | 0.75 C at 22 C, 1.8 V |

These come from `signoff sim signoff/hueptat.toml logic --corner typical` with the real-number model at its typical parameters. Nothing here is simulated on transistors. `bench/reset_tb.sv` asserts reset with every input unknown, first with no clock and then with the clock running, releases it with known words, and prints `unknown_outputs`, the count of output bits that are X or Z at those three points.
