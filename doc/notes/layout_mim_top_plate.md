# Sense capacitor top-plate connection

The 10 x 10 um MIM capacitor on the sense node lies over the pull-down diode, with its metal3 bottom plate at vss and its metal4 top plate at sense. The top plate is brought out on metal4 past the end of the capacitor and dropped through via3 and via2 onto the metal2 sense wire.

The first draw placed that metal3 landing 0.9 um from the capm edge and made it only 0.4 x 0.4 um. Magic's DRC reported two errors:

- capm.11, metal3 that is not the bottom plate must stay 1.34 um from capm.
- met3.6, a metal3 island must cover at least 0.24 um2.

The capacitor now sits 1 um lower, so the landing is 1.85 um from capm, and every via2 and via3 landing is 0.5 x 0.5 um of metal3. Note that moving the capacitor towards the sense wire brings the first error back.
