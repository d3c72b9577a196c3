# LO phases: corner-dependent skew with NAND gating

A first cut gated the phases with NAND2 and an inverter (lo0 = not nand(i, qb)). In
an early hand deck of the whole chain (divider, four drivers, two 200 um switches a
phase; not kept), the gap between adjacent phases at the switch threshold was 5.4% of
the LO period at ss_cold, against the 5% of the lo_gap row, while at ff_cold the
crossing of lo0 and lo1 sat only 50 mV under the threshold.

Cause: a phase's fall crossed three pull-ups and four pull-downs, the next phase's rise
four pull-ups and three pull-downs, so the skew between them followed the N/P strength
ratio of the corner. The latch's stacked pull-up weighs most: its falling output led
its rising one by 55 ps at ss_cold and by 25 ps at ff_cold.

Fix: each phase is now the NOR of the complements (lo0 = nor(ib, q)). Every path from
a latch edge to a phase edge then crosses the same number of pull-ups and pull-downs,
so the N/P ratio cancels to first order, and the NOR's N width (2.4 um) trims the
remaining skew. Bench lo now gives no overlap at any corner and a gap of 1.4% (tt),
4.1% (ss_hot), 4.3% (ss_cold) and 0.7% (ff_cold). The margins are about 7 ps on
either side: overlap at ff_cold, the 5% gap at ss_cold.
