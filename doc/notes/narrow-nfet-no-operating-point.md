# No operating point with a 0.42 um wide nfet_01v8 at the ss corner

The first off-state detector had its weak pull-down as nfet_01v8 W = 0.42 um, L = 20 um. At
ss_cold the amplifier had no operating point: every node came out NaN, gmin and source stepping
failed. A deck with that one device between two sources fails the same way at ss_cold and
works at tt, so the kit's model for this geometry at the ss corner is at fault, not the circuit.

Fix: W = 0.5 um, two devices of L = 20 um in series (MWK1, MWK2), about 1 uA at vdd. The amp
bench converges at all four corners.
