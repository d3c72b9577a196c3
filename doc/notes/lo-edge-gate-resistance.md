# Switch-gate edge with the gate's poly resistance

The extraction is capacitance only and the kit's models have no gate resistance, so no row sees
the poly of the switch gates. The first cut contacted every 10 um finger at both ends; with
the kit's contacts that is about 0.42 kohm a finger (10 x 0.15 um), 21 ohm for a switch of 20
fingers and 10.5 ohm for the two switches of one phase. Bench lo took it as a series resistor
between each driver and the mixer's lo port, where the edges were measured. A lumped 10.5 ohm
bounds the delay from above; the distributed gate behaves like a third of it (3.5 ohm).

The table below gives the bench's figures on the first drawn mixer's extraction.

| corner | edge_ps, 0 | edge_ps, 3.5 ohm | edge_ps, 10.5 ohm | gap_pct, 0 | gap_pct, 3.5 ohm | gap_pct, 10.5 ohm |
|---|---|---|---|---|---|---|
| tt | 47.5 | 49.7 | 54.5 | 0.91 | 0.94 | 0.98 |
| ss_cold | 56.9 | 58.7 | 62.5 | 4.13 | 4.18 | 4.32 |
| ss_hot | 59.4 | 61.4 | 65.6 | 3.74 | 3.77 | 3.84 |
| ff_cold | 38.2 | 40.6 | 46.1 | 0.25 | 0.25 | 0.26 |

No overlap appeared. With the distributed estimate the rise at ss_hot was 61.4 ps, 1.4 ps over
the 60 ps of lo_edge, which the sign-off (59.4 ps) could not see.

Fix: each phase's last driver stage is split into two halves in aldpole_mixer, one against
each switch, so no LO route is left between a driver and a gate. The switch has 48 fingers of
5 um, each contacted at both ends, with metal2 and metal3 straps over the metal1 gate bars.
Magic's extresist of the drawn cell, with each finger's poly taken as its distributed
equivalent, gives 4.86 ohm from each gate net's label to its fingers, the same for all eight.
The bench's resistor is gone, and the gate nets lo0p to lo3n are labelled, so bench lo measures
at them. Bench lo on the drawn driver and mixer, and a copy of each run with 4.86 ohm in series
with every switch gate, gave the figures below (uncommitted tree of branch mix).

| corner | edge_ps | with 4.86 ohm, at the gate net | with 4.86 ohm, at the switch |
|---|---|---|---|
| tt | 42.8 | 43.3 | 44.1 |
| ss_cold | 50.4 | 50.8 | 51.4 |
| ss_hot | 56.7 | 57.1 | 57.9 |
| ff_cold | 34.1 | 34.6 | 35.8 |
