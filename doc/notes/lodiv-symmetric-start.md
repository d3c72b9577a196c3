# Divider operating point on the metastable state

With identical keeper inverters on both outputs of each latch, an early hand deck of
the divider at ss_hot (not kept) found an operating point with i and ib both at
0.84 V. The transient left it only through numerical noise, so start-up was not
assured by the circuit.

Cause: the divider is symmetric under exchange of every true and complement net, so
the balanced state is an exact solution, and nothing in the circuit pushes the
simulation off it.

Fix: in each latch the keeper inverter that drives the true output is 20% wider
(0.6/1.2 um against 0.5/1.0 um). Both devices of the keeper scale together, so its trip
point stays and the balanced state is still a DC solution, but the two halves' transients now
differ and the simulation leaves it. Bench lo
starts from a supply ramp (0 to vdd in 1 ns) with the clock running, and at every corner
the phases run in order from 8 ns on, where the bench measures them.

The first whole run then showed a second, stable false mode of the divider at ss_hot, which this
asymmetry does not remove (lodiv-false-mode.md); the keepers are now twice these sizes.
