# Switch-gate rise over 60 ps at ss_hot

With a 27 um N in the third driver stage, bench lo at ss_hot gave edge_ps = 60.4, the
rise of a switch gate, over the 60 ps of the lo_edge row.

Cause: the last stage's 270 um P turns on only as fast as the third stage pulls its
gate down, and at ss_hot that pull-down was the slower half of the rise.

Fix: the third stage's N is now 36 um (P unchanged at 75 um). Bench lo at ss_hot gives
edge_ps = 56.2. The faster rise moved lo1's rise ahead of lo0's fall, so the NOR's N
width was trimmed with it (see lo-gating-skew.md).
