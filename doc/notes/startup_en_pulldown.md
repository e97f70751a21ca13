# en pull-down

An open en must read as off, so a stack of long NMOS with gates at vdd pulls it to vss. The first cut was four devices of W = 0.42, L = 20 um, about 0.7 uA from a driver that holds en high at typical.

With that stack the start-up bench at slow_cold stopped at its first time point ("Timestep too small; initial timepoint", naming Q1 of the reference branch), while typical ran. Removing the other new switches one at a time left the failure, and removing the stack alone cleared it. The same stack at W = 0.6 um ran, so the W = 0.42, L = 20 um bin of nfet_01v8 at ss, -40 C is the suspect. The reference chain already uses W = 0.6, L = 20 um.

The stack is now four chain segments of W = 0.6, L = 20 um. A driver holding en high feeds it 1.0 uA at typical, 2.0 uA at ff, -40 C, 1.98 V and 0.57 uA at ss, 85 C, 1.62 V (hand deck, one stack between a source and vss). The current comes from en's own domain and never from vdd while en is low.

## Replaced

The stack drew 1 to 2 uA from a driver holding en high. It was replaced by a keeper on sleep and a leakage device (`startup_en_keeper.md`).
