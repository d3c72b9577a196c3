# Headroom at ss_cold set by the CMFB source and the ib current

The amp bench now drives aldpole_bbamp alone, with an ideal 10 uA sink on ib. Its
amp_headroom at ss_cold is 114.4 mV (extracted) and 114.3 mV (schematic), where the previous
bench, which took ib from aldpole_bias, gave 134.0 mV. At tt the two benches agree within
0.5 mV.

Cause: the smallest margin at ss_cold belongs to MC0, the error amplifier's tail source
(Vds 0.261 V, Vdsat 0.147 V). aldpole_bias delivers 8.8 uA into ib at ss_cold, not 10 uA, so
the old bench ran MC0 at a smaller Vdsat (0.139 V) and a larger Vds (0.273 V). The amplifier
itself did not change.

The row still holds with 64 mV to spare at ss_cold. A bias block that delivers the full
10 uA at ss_cold will give the lower figure in the receiver.
