# Sense copy source left open after a resize

The vdd wire reaches the sense copy MPS on metal2 from a gap in the reference chain. It first dropped onto the source strip at the height of that gap. With MPS at W = 4, L = 2 the gap lay within the 4 um strip, but a trial at the expected new mirror unit (W = 2, L = 4) moved MPS up by 1 um and shortened the strip, so the via landed below it. The source and the n-well were then left open (LVS found the well as a separate net), the via sat under 0.14 um from the gate contact (met1.2), and the start-up bench read a core current of 5.6 uA with ok low.

The via is now placed at the centre of the source strip, and a short metal2 wire joins it to the vdd wire, which uses the chain gap nearest to MPS. Both sizes pass Magic's DRC and LVS (extracted layout, `signoff extract`).
