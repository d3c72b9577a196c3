# Loop gain of the time-invariant network never reached 1

The first stab deck put the I and Q amplifiers on one port node, each behind an ideal
transformer with the up-conversion ratio. At tt with rs = 50 the differential loop gain was
0.34 at low frequency and at most 0.53 (75 MHz), so it had no unity crossing and no phase
margin.

In that network the I amplifier saw the source in parallel with the Q amplifier's input, 32 ohm
from its input node. In the receiver the I and Q paths take turns at the port and do not load
each other; eq. 8 of "Enhanced-Selectivity High-Linearity Low-Noise Mixer-First Receiver with
Complex Pole Pair due to Capacitive Positive Feedback" (Section IV-A) has the baseband see
2(Rs + Rsw) a side, about 100 ohm.

Fix: one baseband path; the controlled voltage source scales by 1/sqrt(4 gamma) and the
controlled current source by 2/sqrt(4 gamma), so the port sees 2 gamma Z_BB (both paths) while
the amplifier sees (Rs + Rsw) || Rsh divided by 2 gamma. stab at tt, rs = 50 now gives
t_lf = 1.053, which a hand calculation from gm, ro and the network reproduces (1.054), and
pm_deg = 113.5.
