# Planted fault in the PTAT units of the mirror array

The planted circuit fault for the model is `tests/faults/mirror_ptat_unit_label.patch`. It renames the drain label of the third PTAT cascode in `xschem/hueptat_mirror.sch` from vp to vptat, a net that the cell does not have. That unit then drives nothing, and R3 carries the current of two units instead of three.

We applied the patch to a copy of the worktree, ran `make netlist layout` there, and ran the model bench at typical (`signoff sim signoff/hueptat.toml model --corner typical`, with the core's `[[cell]]` entry left out, so the start-up and both branches were extracted and the core, mirror array and buffers were schematics).

| Figure | Without the fault | With the fault |
|---|---|---|
| model.model_slope_uv_k | 1848.0 | 1228.5 |
| model.transistor_slope_uv_k | 1846.5 | 1227.4 |
| model.ptat_gain | 4.5012 | 3.0022 |
| model.model_vptat_v | 0.5454 | 0.3631 |
| model.vptat_error_mv | 0.127 | 0.087 |
| model.trim_error_diff_c | -0.067 | -0.070 |

The fault's entry in `signoff/hueptat.toml` reruns the locked row vptat_span (at least 180 mV), which the transistors miss with two units. The model's own figures move as the table shows, and the branch gain reads two thirds of its design value.

The model and the transistors move together. The PTAT branch is characterised on a core copy with its own mirror array, which carries the same faulted unit, so g_p falls to two thirds in the block run as it does in the whole circuit. The buffer now takes its input from that branch, so its offset is read at the faulted vp, and the model's error falls from 0.127 to 0.087 mV. Neither model_vptat nor model_trim_error fails under this fault. A fault that the block runs do not share, for example in the wiring of `spice/hueptat.spice` between the blocks, would move the transistors alone.
