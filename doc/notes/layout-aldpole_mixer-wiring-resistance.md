# Mixer switch path resistance

The merged extraction holds capacitance only, so the mixer_ron row sees no wiring resistance.
The drawn cell was extracted once more with resistance (Magic's extresist on the flat cell,
typical sheet and contact values), and the drop from each port to the terminals of the on
switch was read at the operating point.

The first comb had metal2 bars only, a via2 patch of a few cuts where each rf bar met its
strap, and one via4 cut in each spine stack. It left 2.18 ohm on the rf side and 1.33 ohm on
the baseband side at tt. About 0.7 ohm of each side belongs to the kit's own source and drain
contacts (29 licon cuts of 185 ohm on each 10 um strip, the mcon above them and the diffusion
beside the gate), which no wiring change removes. With every bar on metal2 and metal3, 6 via4
and 88 via3 cuts in each spine stack, the drops were 1.25 ohm (rf) and 1.12 ohm (bb), and
mixer_ron at ss_hot read 12.21 ohm with them against 9.84 ohm on the merged extraction.

The switch is now 240 um, 48 fingers of 5 um, with three comb bars. Each switch terminal was
estimated from extresist as the mean drop over its fingers for equal finger currents, from the
port's label. The first drawing read 1.47 ohm (rf) and 1.79 ohm (bb): the bb bars dropped into
the collector through 12 via3 cuts, the collector into its exit through one via4 cut, and the
rf stacks held two via4 cuts each. Now the bb bars end in a plate beside the switch with a via3
array over the whole collector, the exit holds six via4 cuts, each rf strap carries metal4
with via3 over its whole area and four via4 cuts a stack, and contacts and vias are drawn as
separate cuts (layout-aldpole_mixer-lumped-contacts.md). The estimate is 1.09 to 1.15 ohm on
the rf side and 1.14 to 1.15 ohm on the bb side for all eight switches, about 0.7 ohm of each
being the kit's contacts.

The on-resistance with these drops inserted into a copy of the merged netlist (1.15 ohm on
rfp, 1.14 ohm on bbip and 4.86 ohm on each gate) is compared below with the merged extraction
that the row judges and with the schematic (mixer bench, uncommitted tree of branch mix).

| corner | schematic | merged extraction | with wiring and contacts |
|---|---|---|---|
| tt | 5.01 | 4.44 | 6.73 |
| ss_cold | 7.46 | 6.94 | 9.23 |
| ss_hot | 8.58 | 8.05 | 10.34 |
| ff_cold | 3.43 | 2.85 | 5.14 |

Values are in ohm. The merged netlist lacks the nrd and nrs that the schematic gives the kit's
model, which is why it reads about 0.55 ohm below the schematic.
