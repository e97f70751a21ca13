# Magic's MIM generator stops at 30 um

The schematic's pgate capacitors are cap_mim_m3_1 with W = L = 31. Magic's sky130 generator clamps both sides to its `wmax` and `lmax` of 30 um and only prints "Capacitor width must be <= 30.0", so the drawn plates would have been 30 x 30 um and LVS would have failed on size.

We pass `wmax 0 lmax 0` with the size, which turns the clamp off. The kit's DRC deck has no upper bound on a MIM plate, and both DRC runs pass on the 31 um plates.
