# Bench lo stopped on a lost LO phase

The planted fault gate_clock_swapped (pb1's NAND clocked by ckp instead of ckn) was not caught
in the sign-off's fault check of run S3 (clean clone of commit f49c65c): lo_overlap read
-181.7 ps at ff_cold and -131.2 ps at tt, but at ss_cold and ss_hot bench lo stopped with "lo:
a measurement failed", and signoff counts a run that gives no value as an error, not a catch.

Cause: under the fault pb1's pulse falls in the half period of pb0 and pb2, and at the slow
corners phase 1's switch gates never reach the switch threshold. The bench searched every
gate's rise and fall, found none on lo1p and lo1n, and quit, so the run printed nothing for the
other six gates either. A lost phase in the product would have stopped the bench the same way.

Fix: bench lo first counts the gates whose pulse crosses the threshold in the window
(pulsed_gates), measures the spacings, widths and edges of those alone, and stops only when no
gate pulses; the new row lo_pulses holds pulsed_gates at 8. On a patched copy (`signoff sim
signoff/aldpole.toml lo --corner tt,ss_cold,ss_hot,ff_cold`, commit f49c65c with the new bench)
lo_overlap read -181.7 ps at ff_cold and lo_pulses 6 at ss_cold and ss_hot; on the unpatched
cells every figure stayed as before (11.461 ps at ff_cold) and lo_pulses read 8 at every corner.
A runt pulse that crosses the threshold but not 90% of the supply still stops the bench: its
10-90% edge has no value (seen on the patched copy at tt with ckp at 49%).
