# Drawn divider below its toggle limit

The first drawing of aldpole_lodiv (uncommitted tree of branch div) toggled up to 2.2 GHz at
ss_cold and ss_hot in bench lodiv on its extraction, against the 2.3 GHz of divider_fmax, with
a latch delay of 164 ps at ss_cold. The schematic with its estimated wire loads had given
3.0 GHz there.

Cause: the extraction put 19.0 to 20.5 fF of wiring on each latch output, against the 5 fF
that the schematic estimated. Each output ran on a metal2 track across the whole 38.6 um cell,
every stub crossed a channel of eight tracks, and the kit's own source and drain strips couple
to the gates beside them over the 8 um of each PMOS. The extracted netlist with the latch
outputs' capacitance scaled by 0.75 toggled up to 2.4 GHz at ss_cold, and scaled by 0.5 up to
2.6 GHz.

Fix: the cell is drawn again. Each PMOS stands over the NMOS of the same stage, so a gate net
crosses the channel once for both devices, the clocks run on metal3 over the device rows, and
the channel holds only the four latch outputs. Each retiming gate stands next to the latch
whose output it takes, and the latches keep their keepers between their two clocked
inverters, so each output track is 14.9 um long. In the extraction of commit 7f13d78 the
latch outputs carry 11.4 to 12.6 fF. Bench lodiv (`signoff sim signoff/aldpole.toml lodiv
--corner tt,ss_cold,ss_hot,ff_cold --samples 0`) gives fmax_ghz = 3.6 (tt), 2.4 (ss_cold),
2.6 (ss_hot) and 4.6 (ff_cold), with a latch delay of 139 ps at ss_cold. At 2.6 GHz at
ss_cold I and Q rise only 6 times in 7 LO periods. The margin at ss_cold is one step of the
bench's sweep. The latch devices keep their sizes, so more margin needs wider latches.
