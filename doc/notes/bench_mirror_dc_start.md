# False operating point of the mirror bench

`bench/mirror_dc.spice` joins pgate to pdiode, as the top level does, and draws one unit's current from that node with a current source. The first run of the extracted array read copy ratios of 0.14 at every corner and a VSG of about 200 kV on pgate (`signoff sim signoff/hueptat_core.toml mirror_dc`).

Newton starts with every node at 0 V. MC1 is then off, because its source mid1 sits below its gate pcasc, so the current source pulls pgate down without limit. Far below vss the units' mobility collapses in the model, their current stays near 50 nA, and the solver settles there.

The deck now gives pgate a `.nodeset` at vdd - 0.7 V, near its real level. The ratios then read 1.001, 1.000 and 1.001 at typical (c, vbg and vp), and pgate sits 0.64 V below vdd. The row's limit of 1% would also catch the false point, since it reads 86% off.
