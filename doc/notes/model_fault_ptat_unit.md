# Planted fault in the PTAT branch

The planted circuit fault for the model is `tests/faults/mirror_ptat_unit_label.patch`. The third cascode of the PTAT branch's units, MC3C, loses its drain connection to vp in the mirror array, in the schematic and the layout script alike. In `xschem/hueptat_mirror.sch` its drain label reads vptat, a net that the cell does not have, and in `layout/hueptat_mirror.tcl` MC3C is left out of the cascodes whose drains drop a via onto the vp track. That unit then drives nothing, and R3 carries the current of two units instead of three. The drawn cell still matches the patched schematic in LVS, so the extracted array reaches every bench with the slip in it.

With the mirror drawn, we applied the patch to a copy of the worktree, ran `make netlist layout` there, and ran tempco at typical (`signoff sim signoff/hueptat.toml tempco --corner typical --samples 0`, extracted core, mirror, start-up and branches). vptat_span_mv read 153.4 at 1.62 V and 153.7 at 1.98 V, against 231.0 without the fault, so the row vptat_span (at least 180 mV) fails.

The table below comes from an earlier form of the fault, which made the same slip in the PTAT branch's schematic while the units sat there. We applied that patch to a copy of the worktree, ran `make netlist` there, and ran the model bench and tempco at each corner without mismatch samples (`signoff sim signoff/hueptat.toml BENCH --corner C --samples 0`). The core and start-up were extracted from their layouts, and the branches and buffers were schematics.

| Figure | Without the fault | With the fault | Corner |
|---|---|---|---|
| model.model_slope_uv_k | 1847.1 | 1230.4 | typical |
| model.ptat_gain | 4.4988 | 3.0006 | typical |
| model.model_vptat_v | 0.5451 | 0.3631 | typical |
| model.vptat_error_mv | 0.128 | 0.476 | typical |
| tempco.vptat_span_mv, 1.62 V | 230.7 | 153.2 | typical |
| tempco.vptat_span_mv, 1.62 V | | 153.5 | slow_cold |
| tempco.vptat_span_mv, 1.62 V | | 152.4 | fast_hot |

The fault's entry in `signoff/hueptat.toml` reruns the locked row vptat_span (at least 180 mV), which it misses by about 27 mV at every corner and both row supplies. The model itself still follows the faulted transistors, because it is characterised from the same faulted branch. Its figures move as the table shows, and the branch gain reads two thirds of its design value.

The model's error grows from 0.13 to 0.48 mV under the fault. The buffer's bench source follows the typical vp over temperature, about 180 mV above the faulted vp, and the VPTAT buffer's offset moves by about 1.3 mV per volt of input level (tempco prints a buffer offset of -1.40 mV at typical and -1.64 mV with the fault).
