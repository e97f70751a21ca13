# Planted faults that the model must see

The planted circuit fault for the model is `tests/faults/mirror_ptat_unit_label.patch`. The third cascode of the PTAT branch's units, MC3C, loses its drain connection to vp in the mirror array, in the schematic and the layout script alike. In `xschem/hueptat_mirror.sch` its drain label reads vptat, a net that the cell does not have, and in `layout/hueptat_mirror.tcl` MC3C is left out of the cascodes whose drains drop a via onto the vp track. That unit then drives nothing, and R3 carries the current of two units instead of three. The drawn cell still matches the patched schematic in LVS, so the extracted array reaches every bench with the slip in it.

With the mirror drawn, we applied the patch to a copy of the worktree, ran `make netlist layout` there, and ran tempco at typical (`signoff sim signoff/hueptat.toml tempco --corner typical --samples 0`, extracted core, mirror, start-up and branches). vptat_span_mv read 153.4 at 1.62 V and 153.7 at 1.98 V, against 231.0 without the fault, so the row vptat_span (at least 180 mV) fails.

The model figures below come from the schematic form of the same slip, run before the mirror and core were drawn (`signoff sim signoff/hueptat.toml model --corner typical`, start-up and both branches extracted, core, mirror array and buffers as schematics).

| Figure | Without the fault | With the fault |
|---|---|---|
| model.model_slope_uv_k | 1848.0 | 1228.5 |
| model.transistor_slope_uv_k | 1846.5 | 1227.4 |
| model.ptat_gain | 4.5012 | 3.0022 |
| model.model_vptat_v | 0.5454 | 0.3631 |
| model.vptat_error_mv | 0.127 | 0.087 |
| model.trim_error_diff_c | -0.067 | -0.070 |

The model and the transistors move together under this fault. The PTAT branch is characterised on a core copy with its own mirror array, which carries the same faulted unit, so g_p falls to two thirds in the block run as it does in the whole circuit. Neither model_vptat nor model_trim_error fails, while the transistor row vptat_span does.

A fault that the block runs do not share moves the transistors alone. `tests/faults/top_ptat_switch_awake.patch` wires the PTAT branch's off-switch gate to awake instead of sleep in `spice/hueptat.spice`, so the switch holds vp at vss while the IP is on. The model's block runs wire each branch themselves. On a patched copy (`signoff sim signoff/hueptat.toml model --corner typical --schematic`), vptat_error_mv read 638.5 mV and trim_error_diff_c -5.26 C, so model_vptat and model_trim_error both fail, and the fault's entry names model_vptat.
