# Headroom of the reference branch under mismatch

The reference branch has the least headroom in the circuit: at 1.62 V its three units and their cascodes share 0.37 V above VREF. The row `reference_headroom_mismatch` takes the lowest VSD above Vdsat of the three units and of the three cascodes at 85 C and 1.62 V in every one of tempco's 30 samples at fast_hot.

The mirror is extracted in every whole-circuit bench, and extraction renumbers its devices, so their Vdsat can't be read by name. The bench reads the node voltages (vdd, mid2a to mid2c, vbg) directly, and each Vdsat comes from a kit replica of the device's size at the same terminal voltages (`hueptat_mirror_monitor` in `bench/monitor.spice`). `line` takes MP2A and MC2A the same way, and tempco's gm/Id of a PTAT unit comes from a replica of MP3A.

In a mismatch sample a replica takes its own random draw. So the VSD in each margin is the sample's own, set by the sample's units, cascodes, resistors and core, while the Vdsat is that of a device of the same size and bias with another threshold draw. The threshold draw of a W = 6, L = 12 unit is about 1.3 mV one sigma (a third of the 3.85 mV of the old W = 2, L = 4 unit), and Vdsat moves by less than the threshold, so each margin can differ from that of the sample's own device by about a millivolt one sigma (estimated). Without mismatch the replicas equal the devices.
