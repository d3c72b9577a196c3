# Divider locked in a false mode at ss_hot

The first whole `signoff run` gave no startup figure at ss_hot: all four LO phases stayed at
0 V for the whole 2.5 us (measure.settle: "lo0 never toggles"). The gain, blocker and s11
benches at ss_hot start from an operating point and were not affected.

Cause: each latch drives its true and complement outputs through two separate clocked
inverters, with a weak cross-coupled keeper between them. The ring i -> qb -> ib -> q -> i
has four inversions, so besides the divider's own mode it has a second steady state with
i = ib high and q = qb low (every gating NOR then stays low). During the supply ramp the
divider fell into it, and it is stable: in each transparent phase the clocked inverters
restore i = ib, and the keeper (1.0/0.5 um) could not split them within the 278 ps hold
phase at ss_hot. A deck that forced i = ib = vdd and q = qb = 0 with .ic at a steady supply
stayed there at ss_hot, so this is the circuit, not the simulator.

Fix: the keepers are twice as wide (2.0/1.0 and 2.4/1.2 um). From the forced false state the
divider now reaches its own mode within a few LO periods at every corner (the same .ic deck,
keepers 1.5, 2 and 3 times the first size all escape; 2 was kept for margin). Before the
divider's own wire loads were added (lodiv-wire-loads.md), bench lodiv
gave fmax_ghz = 4.0 (tt), 2.8 (ss_cold, ss_hot) and 5.0 (ff_cold, the top of its list),
and bench lo gave gap_pct = 4.59 at ss_cold (4.29 before) and no overlap at any corner.
