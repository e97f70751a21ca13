# Planted fault in the PTAT branch

The planted circuit fault for the model is `tests/faults/ptatbranch_unit_label.patch`. It renames the drain label of the third cascode in `xschem/hueptat_ptatbranch.sch` from vp to vbg, a net that the cell does not have. That unit then drives nothing, and R3 carries the current of two units instead of three.

We applied the patch to a copy of the worktree, ran `make netlist` there, and ran the model bench and tempco at each corner without mismatch samples (`signoff sim signoff/hueptat.toml BENCH --corner C --samples 0`). The core and start-up are extracted from their layouts, and the branches and buffers are schematics.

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
