# Real-number model and its characterisation

`model/hueptat_model.sv` gives VPTAT and VREF from the junction temperature and the supply. It is written as the circuit's equations, and every parameter comes from block runs at one corner, made by `model/characterise.py` (the `model` bench). No parameter is fitted to the whole-circuit curve, which serves only as the reference for `vptat_error_mv`.

## Equations

With t = T - 27 C and dv = vdd - VDD0, where VDD0 is the corner's supply:

- The core gives I0·R1 = v(a) - v(b) across R1. It is fitted as a + b·t + c·t². The c term is the bow that MN0's moderate inversion adds (design review R8).
- The PTAT branch gives vp = g_p·I0·R1. g_p holds the mirror ratio and R3/R1, and is read in the same run as v(vp) over the core's I0·R1.
- The reference branch gives vbg = g_r·I0·R1 + VEB, with g_r read across R2 alone (v(vbg) - v(emitter)) and VEB = VEB0 - λ·t - η·VT·ln(T/T0) read at the emitter of Q1.
- The buffers add their offset, VPTAT = vp + offset_p and VREF = vbg + offset_r, each read as output less input.

Every term except VEB is a quadratic in t. Every term, VEB too, also carries a supply part (s + s_t·t + s_t2·t²)·dv + (ss + ss_t·t + ss_t2·t²)·dv².

## Block runs

The block run holds three circuits that share only the supply and `en`, so that no term is read from the nodes that it is later compared with:

- The core alone, with its own mirror array and start-up. The branch units of that array drain into vdd. I0·R1 is read here.
- The reference branch, its VREF buffer and a filter timer, biased by a core copy with its own mirror array and start-up. The array's PTAT units drain into vdd. g_r, VEB and offset_r are read here.
- The PTAT branch, its VPTAT buffer and a filter timer on a third core copy, whose reference units drain into vdd. g_p and offset_p are read here.

Each gain is taken over the I0·R1 of its own core copy, and each buffer takes its input from its own branch, so the offsets are read at the corner's own vp and vbg. Each buffer drives its ADC load with the switch open and its output tied to fb, as in the product. The run sweeps `.dc temp -40 85 5` at the corner's supply and `.dc temp -40 85 25` at the other two of 1.62, 1.8 and 1.98 V. A second run sweeps the whole `hueptat` with both ADC loads over `.dc temp -40 85 1` at the corner's supply. Both runs use tempco's tolerances (reltol 1e-6, vntol 1e-9) and run side by side, one thread each. Icarus then sweeps the model with the fitted parameters.

ngspice rebuilds every temperature point of these sweeps by gmin stepping, as in tempco. Looser tolerances and a larger itl2 did not change that, so the whole-circuit sweep takes about 60 s and the bench about 72 s a corner.

## Results

From `signoff sim signoff/hueptat.toml model --corner C` with the core's `[[cell]]` entry left out, so the start-up and both branches were extracted and the core, mirror array and buffers were schematics. The core's layout does not yet draw the core's new c port.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| vptat_error_mv (row model_vptat, at most 2 mV) | 0.127 | 0.120 | 0.134 |
| Temperature of the largest error | -40 C | -40 C | -40 C |
| vref_error_mv | 0.127 | 0.124 | 0.135 |
| Two-point error, model (transistors) | 0.696 C (0.763 C) | 0.684 C (0.746 C) | 0.725 C (0.795 C) |
| trim_error_diff_c (row model_trim_error, within 0.2 C) | -0.067 | -0.062 | -0.070 |
| model_slope_uv_k (transistors) | 1848.0 (1846.5) | 1848.3 (1846.8) | 1848.1 (1846.5) |
| model_vref_v at 27 C (transistors) | 1.2260 (1.2260) | 1.2251 (1.2251) | 1.2272 (1.2272) |
| I0·R1 at 27 C | 121.48 mV | 121.09 mV | 121.94 mV |
| I0·R1 slope | 413.3 uV/K | 413.3 uV/K | 413.4 uV/K |
| I0·R1 bow | 116 nV/K² | 109 nV/K² | 125 nV/K² |
| g_p, g_r | 4.5012, 4.4926 | 4.5014, 4.4906 | 4.5010, 4.4932 |
| VEB at 27 C, λ, η | 0.6800 V, 1.417 mV/K, 4.90 | 0.6811 V, 1.415 mV/K, 4.91 | 0.6790 V, 1.419 mV/K, 4.90 |
| offset_p, offset_r at 27 C | -1.402, 0.245 mV | -1.390, 0.246 mV | -1.414, 0.247 mV |

Both sides of the two-point comparison trim the VPTAT/VREF ratio with a straight line through -20 and 70 C and take the largest error over -40 to 85 C in 1 C steps, at the corner's supply. The model reads 0.06 to 0.07 C less than the transistors, which is the quadratic's 0.12 to 0.13 mV shortfall on VPTAT at -40 C, where both errors peak.

The largest error sits at -40 C at every corner, where the quadratic leaves 24 to 28 uV of I0·R1 unfitted, which g_p turns into 0.11 to 0.13 mV on VPTAT. The same node comparison (`core_node_error_uv`, `vp_node_error_mv`) shows that the core term carries nearly all of the error, and that the branch and buffer terms add less than 10 uV. A straight line for I0·R1, as the plan first had it, leaves 316 uV at typical, which is 1.4 mV on VPTAT.

The fitted supply terms were checked against whole-circuit sweeps at the other two supplies of each corner (`doc/model_records.md`). The model stays within 0.14 mV of the transistors on VPTAT and VREF at 1.62, 1.8 and 1.98 V at every corner.

## Attempts on the supply terms

- A supply slope and a square in dv, the same at every temperature. The reference-branch gain at typical changes by -2.2e-3 at -40 C and -5.0e-3 at 85 C from 1.8 to 1.62 V, so a slope that holds at every temperature left 1170 ppm of g_r, 0.64 mV on VREF.
- A slope linear and quadratic in t, and one square in dv. The change from 1.8 to 1.98 V is not the mirror image of the change to 1.62 V, and 940 ppm stayed.
- Slope and square each quadratic in t (the form now used). With three supplies this fits each temperature exactly, and the residual fell to 55 ppm at typical and 111 ppm at fast_hot.

## Limits

- The model has no mismatch and no noise. The reading noise is the `noise` bench's estimate from .noise.
- The model is characterised from the same cells as the whole circuit, so a fault inside a cell (the mirror array's PTAT unit fault, `doc/notes/model_fault_ptat_unit.md`) moves the model and the transistors together. Only a fault between the blocks, in the top level, is outside the block runs.
