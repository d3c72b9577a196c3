# Off state leaked through the tail at fs, 85 C

With ib at 0 the amp bench gave off_ua = 51 at fs, 85 C, 1.62 V (fs_hot_low of
benches/crossed.toml), and the receiver's offstate bench gave 107 uA there, above the 100 uA of
off_current. The four locked corners stayed below 0.33 uA.

The detector had done its job: pg sat at vdd and eo at 0. The outputs settled at 0.338 V, where
each NMOS input, its gate tied to its drain through RF, sank 25.5 uA. That current was the
subthreshold leakage of the tail MT (pfet_01v8_lvt, 1600/0.5) at Vsg = 0, which is large on a
fast PMOS at 85 C because of the low threshold.

Fix: MT and its diode MD are pfet_01v8, with the same W, L and fingers. The overdrive at
6.4 mA is kept, and pg sits 0.46 to 0.54 V lower (0.59 V at tt, 0.32 V at ss_cold). The amp
bench (schematic) gives these figures before and after.

| corner     | off_ua lvt | off_ua regular | headroom_mv lvt | headroom_mv regular | idd_ma lvt | idd_ma regular |
|------------|-----------:|---------------:|----------------:|--------------------:|-----------:|---------------:|
| tt         |      0.078 |          0.011 |           213.3 |               213.1 |       6.66 |           6.63 |
| ss_cold    |      0.014 |          0.015 |           114.3 |               114.3 |       6.72 |           6.71 |
| ss_hot     |      0.325 |          0.013 |           199.2 |               199.1 |       6.70 |           6.68 |
| ff_cold    |      0.029 |          0.010 |           206.3 |               206.0 |       6.60 |           6.56 |
| ff_hot_low |       18.0 |          0.010 |           -10.7 |               -11.6 |       6.37 |           6.17 |
| fs_hot_low |       51.0 |          0.012 |           -67.6 |               -69.0 |       6.31 |           5.97 |

The receiver's offstate bench now gives 5.5 uA at fs_hot_low (107 uA before) and 15.8 uA at
ff_hot_low (51.7 uA before).

At ss_cold the tail keeps 167 mV of margin (171 mV before), and the driver MDR, whose drain is
pg, keeps 193 mV (650 mV before). The CM loop loses 1 to 3.5 degrees of phase margin at the
locked corners (69.7 deg at ff_cold, the least). The noise figure moves by less than 0.01 dB.

The negative headroom at ff_hot_low and fs_hot_low is not caused by the tail. It belongs to the
PMOS input pair, whose Vsd equals its Vsg (0.23 V at fs_hot_low) because gate and drain are
joined through RF. In the models this is a real loss of saturation and not only a pessimistic
Vdsat: at that Vsg a single finger has gds = 28.6 uS at Vsd = 0.225 V against 16.5 uS at
0.45 V, and gm/gds = 4.3 against 10.3 at tt. The amplifier's ro falls to 149 ohm (222 ohm at
tt). Giving the pair 0.10 V more Vsd (body on vdd, below) raises the receiver's low-frequency
loop gain t_lf by 34% at fs_hot_low and by 4% at tt, so the gain does depend on the pair's Vds
there. It is left as it is because none of the remedies is small.

## Remedies not taken

The pair's body moved from tail to vdd raises its Vsg and Vsd by 0.10 V at fs_hot_low. The
pair's margin becomes +54 mV there and ro rises to 216 ohm, but the tail margin at ss_cold falls
to 113 mV. The CMFB pair MC1 also stays out of saturation at fs_hot_low (-17 mV), because eo
sits at the driver's Vgs of 0.77 V. A driver MDR of 40/0.5 lowers eo and gives MC1 +34 mV,
at a cost of about 4 degrees of CM phase margin at every locked corner.
