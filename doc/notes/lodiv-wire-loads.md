# LO phase gap over 5% once the divider carried wire loads

The first divider schematic had no wire loads of its own. With estimated loads added
(0.15 fF/um: 12 fF on each clock trunk of 80 um, 9 fF on each latch output of 60 um, 6 fF on
each phase output of 40 um), bench lo gave gap_pct = 7.0 at ss_cold and 6.6 at ss_hot
against the 5% of the lo_gap row, and bench lodiv gave fmax_ghz = 2.4 at the ss corners.
Routes re-estimated for a compact cell (latches side by side with the NOR gates beside
them: 55 um of clock trunk, 35 um for a latch output, 25 um to a driver; 8, 5 and 4 fF)
still gave 6.1% at ss_cold and 5.6% at ss_hot.

Cause: each phase rises through the NOR gate's two series PMOS and falls through one NMOS.
The added capacitance slows the rise more than the fall, so a phase's fall leads the next
phase's rise by more, at every corner and most at the slow ones.

Fix: the NOR gates' series PMOS are 5.5 um instead of 5 um. Bench lo then gives no overlap
at any corner and gap_pct = 4.48 (ss_cold), 4.09 (ss_hot), 1.10 (tt) and 0.36 (ff_cold);
6 um gave 2.3 ps of overlap at ff_cold. Bench lodiv gives fmax_ghz = 2.4 (ss_cold), 2.6
(ss_hot), 3.6 (tt) and 4.6 (ff_cold). The margins are thin on both sides (about 6 ps of gap
at ss_cold, 4 ps before overlap at ff_cold) and no mismatch run of the LO chain was made.
