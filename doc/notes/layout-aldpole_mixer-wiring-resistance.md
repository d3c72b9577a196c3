# Mixer switch path resistance

The merged extraction holds capacitance only, so the mixer_ron row sees no wiring resistance.
The drawn cell was extracted once more with resistance (Magic extresist on the flat cell,
typical sheet and contact values) and simulated in the mixer bench, and the drop from each
port to the terminals of the on switch was read at the operating point.

The first comb had metal2 bars only, a via2 patch of a few cuts where each rf bar met its
strap, and one via4 cut in each spine stack. It left 2.18 ohm on the rf side and 1.33 ohm on
the baseband side at tt. About 0.7 ohm of each side belongs to the kit's own source and drain
contacts (29 licon cuts of 185 ohm on each 10 um strip, the mcon above them and the diffusion
beside the gate), which no wiring change removes.

Fix: every bar is metal2 and metal3 joined by via2 along its whole length, the rf bars run on
across the spine as the row's strap, and each spine stack carries 6 via4 and 88 via3 cuts.
The drops are now 1.25 ohm (rf) and 1.12 ohm (bb) at tt, that is 0.96 ohm of metal and vias
and 1.4 ohm of contacts in each path. Keeping metal3 off the bars inside the switches would
save 36 fF of port capacitance but add 0.37 ohm.

The on-resistance with this resistance is compared below with the merged extraction that the
row judges and with the schematic.

| corner | schematic | merged extraction | with wiring and contacts |
|---|---|---|---|
| tt | 6.11 | 5.43 | 7.80 |
| ss_cold | 8.65 | 8.01 | 10.38 |
| ss_hot | 10.49 | 9.84 | 12.21 |
| ff_cold | 4.12 | 3.43 | 5.80 |

Values are in ohm. The merged netlist lacks the nrd and nrs that the schematic gives the kit's
model, which is why it reads 0.7 ohm below the schematic. The 11 ohm budget at ss_hot holds
on the merged extraction only, and the contact resistance alone is enough to exceed it.
