# Planted slave-latch fault hidden by the retimed gating

The planted fault slave_on_ckp clocks the divider's slave latch by ckp instead of ckn, in the
schematic and in the drawn cell (tests/faults/slave_on_ckp.patch). Before the divider was
retimed it was caught by function_tt at 40.2 degrees (README, run S1 of commit d865e89). With
the four gating NAND gates retimed by ckp and ckn, the sign-off's fault check of commit 45c43d9
read at tt: I/Q phase error 0.29 degrees, I gain 16.4 dB, Q gain 22.8 dB, an I/Q gain error of
6.4 dB. function_tt judges the phase alone (at most 3 degrees), so the fault passed it and the
fault check failed.

Cause: each LO edge now follows a clock edge through its NAND (pb0 and pb2 on ckp, pb1 and pb3
on ckn), so the LO phases keep their quarter-period timing even when the latches do not hold
the right state. What the fault still breaks is the pulse pattern that the latches select,
which shows as a gain loss on I, not as a phase error.

Fix: none in the design; the retiming is what holds the non-overlap under the clock port's
skew and duty. The fault stays, with its named row, as a listed miss under
aldpole:faults:slave_on_ckp in signoff/pending. A second logic fault of the retiming,
gate_clock_swapped (pb1's NAND clocked by ckp), was planted with spec:lo_overlap as its row:
pb1 then pulses in the half period of pb0 and pb2, and bench lo read a least gap of -182 ps at
ff_cold and -131 ps at tt on a patched copy (ngspice by hand on commit 45c43d9).
