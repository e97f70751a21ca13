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

One ngspice run holds the extracted core with its start-up, both branches on the core's pgate and pcasc, and both buffers biased from the same pgate. Each buffer takes its input from a bench source through 535 kOhm (the resistance of R3 and R2), and drives its ADC load with the switch open and its output tied to fb, as in the product. The VPTAT buffer's source follows 0.545 V + 1.845 mV/K·(T - 27 C), and the VREF buffer's source stays at 1.2257 V, the typical levels of vp and vbg. The run sweeps `.dc temp -40 85 5` at the corner's supply and `.dc temp -40 85 25` at the other two of 1.62, 1.8 and 1.98 V. A second run sweeps the whole `hueptat` with both ADC loads over `.dc temp -40 85 1` at the corner's supply. Both runs use tempco's tolerances (reltol 1e-6, vntol 1e-9) and run side by side, one thread each. Icarus then sweeps the model with the fitted parameters.

ngspice rebuilds every temperature point of these sweeps by gmin stepping, as in tempco. Looser tolerances and a larger itl2 did not change that, so the whole-circuit sweep takes about 60 s and the bench about 72 s a corner.

## Results

From `signoff sim signoff/hueptat.toml model --corner C`, with the core and start-up extracted and the branches and buffers as schematics. The runs were repeated by `make model-records` with the same figures.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| vptat_error_mv (row model_vptat, at most 2 mV) | 0.128 | 0.120 | 0.136 |
| Temperature of the largest error | -40 C | -40 C | -40 C |
| vref_error_mv | 0.127 | 0.124 | 0.135 |
| model_slope_uv_k (transistors) | 1847.1 (1845.6) | 1847.4 (1846.0) | 1847.1 (1845.6) |
| model_vref_v at 27 C (transistors) | 1.22569 (1.22572) | 1.22482 (1.22485) | 1.22688 (1.22691) |
| I0·R1 at 27 C | 121.48 mV | 121.09 mV | 121.95 mV |
| I0·R1 slope | 413.3 uV/K | 413.2 uV/K | 413.4 uV/K |
| I0·R1 bow | 116 nV/K² | 109 nV/K² | 125 nV/K² |
| g_p, g_r | 4.4988, 4.4902 | 4.4991, 4.4884 | 4.4985, 4.4907 |
| VEB at 27 C, λ, η | 0.6800 V, 1.417 mV/K, 4.90 | 0.6811 V, 1.415 mV/K, 4.91 | 0.6790 V, 1.419 mV/K, 4.90 |
| offset_p, offset_r at 27 C | -1.402, 0.245 mV | -1.389, 0.246 mV | -1.417, 0.247 mV |

The largest error sits at -40 C at every corner, where the quadratic leaves 24 to 28 uV of I0·R1 unfitted, which g_p turns into 0.11 to 0.13 mV on VPTAT. The same node comparison (`core_node_error_uv`, `vp_node_error_mv`) shows that the core term carries nearly all of the error, and that the branch and buffer terms add less than 10 uV. A straight line for I0·R1, as the plan first had it, leaves 316 uV at typical, which is 1.4 mV on VPTAT.

The fitted supply terms were checked against whole-circuit sweeps at the other two supplies of each corner (`doc/model_records.md`). The model stays within 0.14 mV of the transistors on VPTAT and VREF at 1.62, 1.8 and 1.98 V at every corner.

## Attempts on the supply terms

- A supply slope and a square in dv, the same at every temperature. The reference-branch gain at typical changes by -2.2e-3 at -40 C and -5.0e-3 at 85 C from 1.8 to 1.62 V, so a slope that holds at every temperature left 1170 ppm of g_r, 0.64 mV on VREF.
- A slope linear and quadratic in t, and one square in dv. The change from 1.8 to 1.98 V is not the mirror image of the change to 1.62 V, and 940 ppm stayed.
- Slope and square each quadratic in t (the form now used). With three supplies this fits each temperature exactly, and the residual fell to 55 ppm at typical and 111 ppm at fast_hot.

## Limits

- The model has no mismatch and no noise. The reading noise is the `noise` bench's estimate from .noise.
- The buffer offsets are read at the typical input levels. The VPTAT buffer's offset moves by about 1.3 mV per volt of input, which is below 10 uV for the corners' vp, and about 0.35 mV under the planted PTAT-branch fault (`doc/notes/model_fault_ptat_unit.md`).
