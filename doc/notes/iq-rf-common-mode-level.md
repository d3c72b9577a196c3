# I/Q gain error and the floating RF common mode

The review of commit f28f252 found the I minus Q gain following the two amplifiers' input
common-mode difference at about 0.045 dB/mV, with about 4.5 uA pumped between the paths
through the floating RF common mode, and iq_mismatch up to 0.332 dB in a sample with four
times the CMFB area.

In run S7 (clean clone of commit c636501, mended amplifier, RF pins through the package and
pad ring) the gain bench prints each amplifier's input and output common mode beside the I and
Q gains. Over the ten mismatch samples at tt the input common modes differ by at most 1.03 mV
(sample 2), and iq_mismatch reads at most 0.120 dB (sample 5, where they differ by 0.44 mV).
At 0.045 dB/mV the largest difference would explain about 0.05 dB, and the samples do not
follow it: sample 5 has the largest error with one of the smaller differences.

One run tried the cheapest lever, a DC level for the RF common mode: 1 kohm from each of rfp
and rfn to vcm inside aldpole_rx, in a copy of commit c636501
(`signoff sim signoff/aldpole.toml gain --corner tt --samples 10 --at ibias_dc=2e-05`, the
sign-off's seeds). The input common-mode differences stayed within 0.08 mV of S7's in every
sample, iq_mismatch read at most 0.125 dB (sample 10) against 0.120 dB, and the lower of the
I and Q gains fell by 0.11 to 0.28 dB in nine samples (it rose by 0.01 dB in sample 10). The
table below gives both runs.

| sample | error, S7 (dB) | error, 1 kohm (dB) | input cm I - Q, S7 (mV) | input cm I - Q, 1 kohm (mV) |
|---|---|---|---|---|
| 1 | 0.079 | 0.102 | -0.47 | -0.45 |
| 2 | 0.093 | 0.100 | 1.03 | 0.95 |
| 3 | 0.059 | 0.053 | -1.00 | -0.96 |
| 4 | 0.017 | 0.028 | -0.26 | -0.26 |
| 5 | 0.120 | 0.107 | -0.44 | -0.42 |
| 6 | 0.010 | 0.033 | 0.08 | 0.11 |
| 7 | 0.078 | 0.118 | -0.51 | -0.52 |
| 8 | 0.016 | 0.028 | -0.31 | -0.31 |
| 9 | 0.023 | 0.014 | 0.39 | 0.38 |
| 10 | 0.103 | 0.125 | 0.25 | 0.28 |

So in this receiver the pumped current no longer sets the I/Q gain error, and a DC level on
the RF common mode removes nothing while it costs gain. The resistors are not taken. Sensing
the common mode at the amplifier inputs and a gain less dependent on gm were not tried, and
which mismatch now sets the 0.12 dB has not been traced.
