# MSG drain riser beside its own drain strip

MSG sits on the mirror row's vdd track, so its drain is carried sideways on metal 1 and then down to the pgate track. The first draw put that riser 0.4 um from the centre of the drain strip. The generator's metal-1 strip reaches below the bridge to the foot of the diffusion, and the riser then stood 0.135 um from it. Both DRC runs reported it (m1.2 in KLayout, met1.2 in Magic), while LVS already matched.

The riser now stands 0.5 um from the strip centre, and both DRC runs pass (`signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout). The same spacing holds for any short device whose drain leaves sideways past the end of its strip, so a riser should start clear of the strip's whole height rather than of the bridge alone.
