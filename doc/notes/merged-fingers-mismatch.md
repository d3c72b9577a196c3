# Merged fingers drew the mismatch of one finger

With the drawn cells as merged extractions, the gain bench's ten mismatch samples at tt gave
differential offsets of up to 6 mV at the amplifier inputs, where a 2000 um input pair should
give a few tenths of a millivolt.

Cause: the kit's models draw a device's threshold mismatch with a sigma of 1/sqrt(w l mult),
where mult is a parameter of the kit's subcircuit. layout/extract.tcl merges parallel fingers
into one line with M=200, w=10 um, and the M copies of a line share one draw. mult stayed 1, so
each 2000 um input device got the sigma of a single 10 um finger, 14 times too large. The
schematic writes W=2000 with nf=200, which gets it right.

Fix: extract.tcl appends mult equal to M on every merged line. The models then draw the sigma
of the whole device, and M still multiplies the current. LVS still matches. The gain bench's
input offsets fell to 0.4 mV at most in the same ten samples. The I/Q gain error hardly moved
(0.38 to 0.40 dB at worst), because it follows the amplifiers' common modes
(cmfb-offset-iq-gain.md). The nominal figures did
not move (amp_headroom 213.04 mV at tt with and without mult).
