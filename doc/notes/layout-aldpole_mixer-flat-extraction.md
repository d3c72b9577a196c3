# Mixer switches extracted as instances of one cell

Each switch sits in its own isolated p-well: the cell has one deep n-well, an n-well ring
1.5 um wide across its edge (0.45 um outside, 1.05 um inside) and an n-well cross that
parts the p-wells of bbip, bbin, bbqp and bbqn. The kit's guard ring of each switch is its
p-well tap, tied to the baseband node through the bb bars. Magic treats the p-well inside
the deep n-well as a node of its own, and it extracts no device for the p-well to deep n-well
junction, so the schematic needs no diode for LVS.

The first drawing placed the eight switches as instances of the one cell that the kit's
procedure makes. DRC and LVS passed, but the merged extraction gave drain and source areas
only to the first switch (ad = as = 0 on the other seven) and put every capacitance to
substrate on bbin, among them 0.40 pF from vdd to bbin, which is the deep n-well's
capacitance to the substrate.

Magic's flat netlist gives a node's junction area to one device only, and with repeated
instances of one cell that device is in the first instance. The device cell has no deep
n-well of its own, so its substrate node is its p-well, and the flattened netlist took one
of the four isolated p-wells for the substrate.

Fix: the script flattens the eight instances in place before it writes the cell. Every switch
then had 20 x 1.65 um2 of drain and of source, and the substrate capacitance went to vss
(0.40 pF from the deep n-well and 76 fF from each baseband node). Any drawn cell that repeats
a device cell is exposed to the same loss of junction area. The cell now holds the final halves
of the LO drivers as well, and the script flattens all 24 devices; aldpole_lodrv does the same
with its six.
