# Row tracks cut short at eight fingers

The metal-2 tracks along each row of the NMOS array ended at fixed offsets from the unit columns (`col1 - 3`, `col3 + 2`, and `col1 - 2`, `col1 + 3` in row 3). At four fingers a unit is 5.45 um wide, so those ends lay past the outer gate and drain contacts. When the units went to W = 96 um and 8 fingers, each unit became 10.61 um wide. Then the b track missed the gate vias of the left column, the d1 track missed the outer drains of the right column, and in row 3 the pdiode and d1 tracks missed the outer strips of MNc1.

DRC passed, because the tracks were still legal where they ended. LVS reported 12 nfet_01v8 in the layout against 4 in the schematic, because the cut-off units no longer merged with the others, and nets a, b, c and d1 did not match.

The tracks now end at the outer edges of the unit columns (`units_left`, `units_right`, and the edges of MNc1), which the script computes from the finger count. Both DRC runs and LVS pass at 8 fingers (`signoff run signoff/hueptat_core.toml --only drc,lvs`, extracted layout).
