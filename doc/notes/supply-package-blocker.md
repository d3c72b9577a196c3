# Supply pins through the package: the blocker runs failed

The supply pins of aldpole_rx were put through the same 1 nH and 0.1 ohm a pin as the RF pins
in benches/rx_bench.spice, with the field aldpole_decap across vddlo and vsslo inside the
receiver. Two clean-clone sign-offs were run, and neither could be kept.

| run | commit | supply pins through the package | blocker drop_db by corner |
|---|---|---|---|
| S10 | a3d52eb | vdd, vss, vddlo and vsslo | ss_hot gave no value: "ngspice had not finished after 30 minutes"; its small-tone transient had ended after 4 minutes. The other 34 spec items passed |
| S11 (stopped in its spec group) | 6a7f889 | vddlo and vsslo, vdd and vss ideal | 7.95 dB at ss_cold, 2.76 dB at ss_hot, 0.288 dB at tt, 0.269 dB at ff_cold |
| S9, for comparison | 95f80ab | none | 0.446 dB at ss_cold, the worst corner |

In S11 the blocked runs at ss_cold and ss_hot put 432 and 273 mV peak a side on the RF nodes
(against about 140 mV with ideal supplies), and the tone fit left 27.6% and 1.3% of the 3 MHz
tone's rms behind, so the switches no longer held the RF nodes under the blocker. By hand, the
blocked transient of S10's ss_hot deck ran in 146 s with the analog pair ideal and did not end
in 6 minutes with it through the package. The full package gave 0.567 dB at ss_cold by hand on
a3d52eb's tree.

Cause, found with the LO pair alone through the package (the tree of a3d52eb with vdd and vss
ideal, the blocker deck writing the LO supply after its blocked run,
`signoff sim signoff/aldpole.toml blocker --corner ss_cold --samples 0`, drop_db 7.95 dB as in
S11): from 0.25 to 0.6 us vddlo - vsslo held 1.615 to 1.620 V, but vsslo itself swung from
-0.53 to +0.57 V against ground, and the gate of lo0's switches from -0.53 to 1.37 V. The
field holds the LO pair's difference, and nothing on the die holds its common mode. The
benches join vsslo to vss nowhere, so the pair floats on its two package inductors against
the small capacitance to the analog side, and the blocker keeps that loop ringing. The
switches then see 1.37 V of gate drive in place of 1.62 V and let the RF nodes go. In silicon
the LO chain's NMOS bodies are the same p-substrate as vss, so the substrate's resistance ties
the two grounds together. The extractions give each cell's body to its own vss pin, and no
bench models the substrate between them. With all four pins through the package, vss moved
too, which is why ss_cold then read 0.567 dB. The analog pair's own package loop, with no
decoupling, is what stalled ss_hot.

What was kept: the receiver takes vddlo and vsslo and holds the field across them, and the
mixer's deep n-well sits on vdd. The benches tie vddlo to vdd and vsslo to ground again
(commit d6343a4), and the offstate bench's print of the LO supply's sag went with the package,
since an ideal supply reads none. signoff/pending (lo_supply, package_and_pins) holds the
supply package as not built. A substrate resistance between vsslo and vss, taken from the
drawn cells' taps, and a field on the analog pair come before the supply package.
