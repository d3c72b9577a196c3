# Switch common mode pulled down by gate kick-back

In an early hand deck of the LO chain at tt (not kept) the switches' sources and drains
sat directly on the diode-connected replica that sets vcm. The replica node fell to
0.29 V instead of about 0.56 V, so the switch threshold and the gate load were wrong.

Cause: each gate edge couples charge into the sources and drains. The diode sinks
current readily but is fed only 15 uA, so it rectifies the kick-back and its node
drifts down.

Fix: benches lo and lodiv copy the replica voltage onto a buffered bias node (a unity
voltage-controlled source) and reach each switch's source and drain through 5 ohm, as
the mixer's baseband capacitors and balun hold them in the receiver. Bench lo reads
vcm = 0.559 V at tt from the replica.
