# ok copy reached vdd only through the well

The first drawing of the ok sense node put MPO's source on its own guard ring and left that ring without metal to vdd. The ring sits in the nwell shared with MCS and MCO, so LVS matched the nets only through the well, and signoff's LVS failed it ("reaches the rest of its net only through the well or substrate").

We carried the vdd trunk on metal 3 up from the logic column to a via onto MPO's left ring side, and LVS then matched.

The first route of pbias to MNPO also went through MNPD's top gate contact. The planted pull-down fault cuts MNPD from pbias in the drawn cell, so it would have cut MNPO as well and left the layout and the schematic patch describing different slips, and its hunk no longer applied. MNPO now takes pbias on metal 2 straight from MNRD's gate contact, the fault patches apply unchanged, and both faults are still caught.
