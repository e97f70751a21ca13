# Bench node paths after the mirror units moved

When the ten mirror units moved out of the core into `hueptat_mirror`, node c (MNc1's gate and the top of Rc) became a port of the core, joined to the mirror array at the level above. tempco's switch monitor still read `xdut.xfrontend.xcore.c`. That name no longer exists inside the core, so ngspice made a new node of it, connected only to the monitor's input, and the first operating point of tempco failed with a singular matrix at that node and every temperature point after it.

The monitor now reads `xdut.xfrontend.c`, the net at the level above, and every other probe of the moved devices follows them into `xmirror` (mid1, mid2a, the reference and PTAT units). With the paths mended, tempco at typical on the schematics gave the same figures to every printed digit as before the move (`signoff sim signoff/hueptat.toml tempco --corner typical --samples 0 --schematic`), as it should for a change of hierarchy alone.

A probe that names a node which does not exist fails the deck, which is what a check should do. A probe that names a net which exists but has no driver does not (the listed miss `test_switch_leakage_fails_without_node_c` in `signoff/pending`).
