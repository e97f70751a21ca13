# Benches lost their device probes on the extracted core

Once the core and start-up were simulated from their layouts, every `@m.xdut...xmn0...[id]` probe failed, because extraction renumbers devices. Only labelled nets keep their names. The benches now read the core current, the kick leakage and the sense and pull-down currents from `bench/monitor.spice`, where kit replicas sit at the same terminal voltages through voltage copies and load nothing. The layouts label a, b, c, d1 and mid1 in the core and kick, sense and pbias in the start-up for this.

The two start-up faults then stopped being caught. Each patched only the schematic, so LVS no longer matched the unchanged layout, the start-up's inner nets came out with generated names, and the monitor's copies hung on missing nodes, which ngspice reports as a singular matrix. Each fault now patches the schematic and the layout script alike, and its build draws the layout again.
