# Mixer on-resistance above its budget

The mixer bench measures ron_ohm = 6.58 at tt, 10.66 at ss_cold and 11.95 at ss_hot for the
200 um switch, that is Ron x W = 1.32, 2.13 and 2.39 kohm um, against the switch budget of 1.0,
1.9 and 2.2 kohm um (about 5 ohm at tt).

The budget matches 1/gds of the device at its operating point (1.05 kohm um at tt for this
switch), which leaves out the drain and source diffusion resistance that the kit's model adds
from nrd and nrs (0.29/W squares each, as the kit's symbol computes them). With nrd = nrs = 0
the slope equals 1/gds. The bench takes the slope of the current through the switch
over +-1 mV, so it includes that resistance.

No fix in the mixer yet. The switch width stays at the planned 200 um, because a wider switch
adds port capacitance (0.51 pF a side at tt now) and S11 is the binding row. The s11, gain and
blocker_drop rows on the whole receiver decide whether the width must change.
