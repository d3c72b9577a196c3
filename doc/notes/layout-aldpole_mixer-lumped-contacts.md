# Switch gate resistance of 145 ohm from one contact strip

The first drawing of the 48-finger switch ran a poly bar across each end of the fingers with
one continuous poly contact strip on it, and continuous li, mcon and via1 strips above. Magic's
resistance extraction of the cell (extresist on the unmerged cell, typical sheet and contact
values, each finger's two gate arms scaled to a third as for a distributed line) gave 145 ohm
from each gate net to its 48 fingers, where about 5 ohm was expected. The switch terminals
showed the same effect: 2.7 ohm on the rf side and 2.0 ohm on the bb side.

Cause: extresist takes a contact or via area as one node at its centre. The current of every
finger on the gate ran along the 0.33 um poly bar (70 ohm a finger pitch) to the middle of
the bar, and the metal2 and metal3 of each comb bar were joined at one point only.

Fix: every contact and via is drawn as separate cuts (proc `cuts` in
layout/aldpole_mixer.tcl): a poly contact and an mcon over each end of every finger, and
arrays of via1, via2, via3 and via4. The gate nets then read 4.9 ohm, of which 2.9 ohm is the
fingers' poly and 1.6 ohm the 96 poly contacts (152 ohm each). The same cuts are used in
layout/aldpole_lodrv.tcl. The kit's own diffusion contact on each strip is still one area,
so a strip's current enters at its middle; that is why the strips keep metal1 over their
whole length (layout-aldpole_mixer-gate-net-capacitance.md).
