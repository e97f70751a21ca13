# Switch leakage from the temperature sweep

The six off switches on pgate, pcasc, c, b, vp and vbg are read by kit replicas at their terminal voltages (`hueptat_switch_monitor` in `bench/monitor.spice`), and tempco prints their summed current as `switch_leakage_na`. Each switch carries only 1 to 6 pA at fast_hot, 85 C, so the figure is 0.02 nA against the 0.5 nA row.

The first version took the highest sum over tempco's `.dc temp` sweep. On a stand-in with the six nodes held by sources it read 0.239 nA, where the same kit devices alone read 0.0148 nA. Two things were wrong:

- One point of the sweep (-35 C) did not converge by gmin or source stepping, and its replica currents were off by up to 120 pA.
- After that failure every node kept about 1 pS to ground. Each replica then read its own drain voltage times 1 pS on top of its leakage, which is as much as the leakage itself. ngspice's default abstol of 1 pA also resolves a 5 pA current only coarsely.

Leakage is highest at the hot end, so tempco now reads it at one point at 85 C, taken last. A `reset` before it puts the row's supply back (the trim points leave it at 1.8 V) and clears what the sweep left behind, and abstol is set to 1 fA for that point only. The stand-in then agrees with the kit devices alone to 0.1%, which a test checks. On the schematic the figure is 0.0145 nA at typical, 0.0114 nA at slow_cold and 0.0207 nA at fast_hot.

The same residue can sit under the other pA figures of the sweep, such as the released kick current. Those rows have a margin of about 50 times and were left as they are.
