# Mixer on-resistance above its budget

The mixer bench measures ron_ohm = 6.58 at tt, 10.66 at ss_cold and 11.95 at ss_hot for the
200 um switch, that is Ron x W = 1.32, 2.13 and 2.39 kohm um, against the switch budget of 1.0,
1.9 and 2.2 kohm um (about 5 ohm at tt).

The budget matches 1/gds of the device at its operating point (1.05 kohm um at tt for this
switch), which leaves out the drain and source diffusion resistance that the kit's model adds
from nrd and nrs (0.29/W squares each, as the kit's symbol computes them). With nrd = nrs = 0
the slope equals 1/gds. The bench takes the slope of the current through the switch
over +-1 mV, so it includes that resistance.

No fix in the width at first. With the bodies tied to their sources (mixer-switch-overdrive.md)
the drawn mixer's merged extraction gave 5.43, 8.01 and 9.84 ohm at tt, ss_cold and ss_hot,
within the 11 ohm of the mixer_ron row of its own configuration. That extraction is
capacitance only and has no nrd or nrs, so it reads about 0.7 ohm below the schematic and
leaves out the kit's contacts and the wiring: Magic's resistance extraction added about
1.2 ohm a path at tt, which put ss_hot at about 12.2 ohm (layout-aldpole_mixer-wiring-resistance.md).

Fix: the switch is 240 um, 48 fingers of 5 um, with the comb and spine redrawn for lower
resistance. With the estimated wiring and contacts in series, the on-resistance at ss_hot is
10.34 ohm; the merged extraction alone reads 8.05 ohm. The wider switch raised the port
capacitance to 1.04 pF at ss_hot (layout-aldpole_mixer-port-capacitance.md), and the 5 um
fingers sit in a kit bin whose threshold is about 23 mV above the 10 um bin's at ss_cold, so
vov_v reads 0.310 V there.
