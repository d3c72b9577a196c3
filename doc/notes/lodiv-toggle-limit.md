# Divider toggle limit below 2.3 GHz at the slow corners

With 2 um N and 4 um P clocked inverters in the latches, bench lodiv (drivers and
switch gates as loads) gave fmax_ghz = 2.2 at ss_hot and 2.0 at ss_cold, under the
2.3 GHz of the divider_fmax row. At 2.4 GHz (ss_hot) I and Q rose only 5 times in 7 LO
periods.

Cause: each latch output drives two NOR inputs (5 um P and, in that sizing, 3.3 um N
each), the other latch's clocked inverter and its own keeper. The stacked 4 um pull-up
could not swing that load to 90% of the supply within half a clock period at 1.62 V.

Fix: the clocked inverters are now 3 um N and 8 um P. Bench lodiv gives 3.0 GHz
(ss_hot and ss_cold), 4.0 GHz (tt) and still divides at 5.0 GHz, the top of its list
(ff_cold); the latch delay is at most 107 ps (ss_cold).
