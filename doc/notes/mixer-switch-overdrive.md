# Mixer switch overdrive at ss_cold

The first mixer, with each 200 um switch drawn as 40 fingers of 5 um, gave vov_v = 0.236 V and
ron_ohm = 11.19 in the mixer bench at ss_cold, against the 0.3 V of the switch_vov row.

The kit's nfet_01v8_lvt is binned by finger width, and the bin that holds 5 um fingers has a
higher threshold than the wide one: 0.768 V against 0.744 V at ss_cold with the switch source at
vcm (0.616 V) and Vds = 0. Even in the wide bin, the body bias of vcm lifts the threshold so far
that Vgs = 1.62 - 0.616 = 1.00 V leaves 0.26 V. A longer channel lowers the threshold (0.68 V at
L = 0.5 um) but raises 1/gds x W from 1.9 to 4.3 kohm um, so it is no way out. Note that the bin
selection by finger width only takes place with ngspice's HSPICE compatibility mode (ngbehavior
hsa), which the signoff runs use, so hand runs must set it to reproduce these numbers.

Fix: 20 fingers of 10 um a switch. The mixer bench now gives vov_v = 0.260 V and ron_ohm = 10.66
at ss_cold. At the other corners the on-resistance moves by 1% or less and the port capacitance
by at most 6% (lower at ff_cold). The 0.3 V target was still 40 mV short at ss_cold.

Second fix: the body effect is removed. Each switch now sits in an isolated p-well inside a
deep n-well on vdd, and each p-well is tied to its baseband node, the quiet side of the switch
(aldpole_mixer holds four p-wells, one per baseband node). A kit operating point at ss_cold gives
Vth = 0.670 V with the body at the source against 0.745 V with it at vss. The mixer bench on the
merged extraction of the drawn cell now gives vov_v = 0.334 V and ron_ohm = 8.01 at ss_cold
(0.659 V and 5.43 ohm at tt), so the switch_vov row is met. The crossed corner fs, -20 C, 1.62 V
is the lowest at 0.307 V. The blocker_drop row at ss_cold fell from 0.997 to 0.646 dB with this
change alone (blocker-switch-modulation.md).
