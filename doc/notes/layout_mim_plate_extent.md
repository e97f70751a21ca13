# MIM bottom plate is narrower at the top and bottom

With the mirror row gone, the core's one pgate capacitor moved over the resistor array, and a metal-3 strap now leaves its bottom plate at the top edge to reach vdd. The strap first started 0.4 um inside the plate's edge taken as 0.93 um past capm, the distance that holds at the left and right sides. Magic's DRC reported met3.3d and capm.11: the strap stopped 0.07 um short of the plate, so it counted as unrelated metal 3 beside the capacitor.

Magic's generator extends the metal-3 plate 0.93 um past capm at the sides but only 0.2 um at the top and bottom. The strap now starts 0.2 um inside capm's top edge, and both DRC runs and LVS pass (`signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout).
