# Switch-gate edge with the gate's poly resistance

The extraction is capacitance only and the kit's models have no gate resistance, so no row sees
the poly of the switch gates. aldpole_mixer contacts every finger at both ends; with the kit's
contacts that is about 0.42 kohm a finger (10 x 0.15 um), 21 ohm for a switch of 20 fingers
and 10.5 ohm for the two switches of one phase. Bench lo takes it as a series resistor between
each driver and the mixer's lo port (`--at rgate=R`, 0 in the sign-off), where the edges are
measured. A lumped 10.5 ohm bounds the delay from above. The distributed gate behaves like a
third of it (3.5 ohm).

The table below gives the bench's figures on the drawn mixer's extraction.

| corner | edge_ps, 0 | edge_ps, 3.5 ohm | edge_ps, 10.5 ohm | gap_pct, 0 | gap_pct, 3.5 ohm | gap_pct, 10.5 ohm |
|---|---|---|---|---|---|---|
| tt | 47.5 | 49.7 | 54.5 | 0.91 | 0.94 | 0.98 |
| ss_cold | 56.9 | 58.7 | 62.5 | 4.13 | 4.18 | 4.32 |
| ss_hot | 59.4 | 61.4 | 65.6 | 3.74 | 3.77 | 3.84 |
| ff_cold | 38.2 | 40.6 | 46.1 | 0.25 | 0.25 | 0.26 |

No overlap appears. With the distributed estimate the rise at ss_hot is 61.4 ps, 1.4 ps over
the 60 ps of lo_edge, which the sign-off (59.4 ps) cannot see. It stands in signoff/pending.
The drivers' last stages would have to grow by about a tenth to cover it, and that shrinks the
gap at ff_cold (0.25% of the period), which is the overlap's margin, so it was left.
