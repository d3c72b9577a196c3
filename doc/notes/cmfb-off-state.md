# Off state drew 41 uA at ss_cold

With ibias taken to 0 and the supply on, the amp bench gave off_ua = 40.6 at ss_cold (0.56 at
tt). The detector had pulled det low and MPU held pg at vdd, so the tail was off, but the
error amplifier's output eo stayed at 0.72 V and the driver MDR sank about 40 uA from MPU.

vcm falls slowly once its replica loses its current (0.32 V 2.4 us after the bias stops), and
the diode MB on the ib pin keeps the error amplifier's tail weakly on. With the outputs already
low, cms is below vcm and the weakly biased error amplifier drives eo up, which turns the
driver on.

Fix: an inverter on det (MIP, MIN) drives the clamp MCL, which holds eo at vss while ib is 0.
The amp bench now gives off_ua = 0.089 at tt, 0.024 at ss_cold, 0.34 at ss_hot and 0.040 at
ff_cold, and the output common mode returns to within 0.01 mV of its operating point after
the bias comes back.
