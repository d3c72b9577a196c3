# Bias mirror outputs 6 to 12% below 10 uA

The first bias schematic had MBI and MBQ as 5/1 um nfet_01v8 beside the 10/1 um diode MB0, for
10 uA each. benches/bias.sp, run with ngspice on that schematic (commit f28f252) under the
corner headers that signoff writes, gave the currents below, and MBV left vcm 2.8 mV under
its design point at ss_cold.

| corner | ib_i_ua | offset_mv |
|---|---|---|
| tt | 9.31 | -0.84 |
| ss_cold | 8.76 | -2.83 |
| ss_hot | 9.25 | -1.92 |
| ff_cold | 9.39 | +0.06 |

Cause: the outputs' drains are far below the diode's. At ss_cold ib_i sits at 0.38 V (vdd less
the Vsg of the amplifier's MB) and MBV's drain at 0.31 V (vdd less the Vsg of MBP), while MB0's
drain is its own Vgs of 0.73 V. An L of 1 um loses 12% of the current over that step.

Fix: every mirror device is drawn from the same 2.5/2 um finger, in units of two fingers around
one drain (5 uA a unit), so that I and Q can be common-centroid. With L = 2 um the outputs give
9.64 to 10.05 uA over the corners on the extraction of commit 236d758, and vcm sits 0.05 to
2.21 mV under its design point (benches/README.md, section 4). The remaining error at ss_cold is
the same step in drain voltage; the row vcm_offset allows 5 mV.
