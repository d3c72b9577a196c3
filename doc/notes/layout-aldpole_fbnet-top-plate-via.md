# Top-plate via refused over the MIM contact

The first array placed the via4 of each unit's top plate in the middle of the plate, over
the kit's capacitor contact (mimcapcontact) in the unit cell. Magic's DRC gave 228 errors
"This layer can't abut or partially overlap between subcells" and 335 "Can't overlap those
layers", one group for every unit.

Cause: the via4 in the top cell and the mimcapcontact in the unit cell both carry metal4,
and Magic does not allow two contact types to overlap across the hierarchy.

Fix: each top plate is reached by a metal4 tab that leaves the plate on its left side, over
the capacitor's border, to a via4 outside it. With a column pitch of the unit plus 3.36 um
that via came 0.14 um from the neighbour's bottom-plate via where both sat on the same track
(the dummy ring, where both plates are on vss), against 0.3 um (met4.2) and 0.42 um (via4.2).
The column pitch is now the unit plus 3.7 um, and Magic's full DRC and the kit's KLayout deck
find nothing.
