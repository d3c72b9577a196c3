# Mixer port capacitance above 0.6 pF

The mixer bench gives cport_pf = 0.557 pF at tt on the schematic, 0.672 pF on a merged
extraction without coupling capacitance and 0.801 pF on one with coupling (default extract
options, fingers merged), against about 0.6 pF a side.

Without coupling, Magic computes capacitance to substrate only, 124 fF of wiring on rfp. With
coupling, rfp carries 253 fF of wiring capacitance, of which 221 fF goes to the four baseband
nodes (55 fF a switch) and none to the substrate, because all of rfp lies over the deep
n-well. Of the 55 fF a switch, 31 fF is between the kit's own interleaved source and drain
strips (local interconnect and metal1 on every strip, 1.5 fF a pair), as the kit's cell
extracts alone. The comb bars add about 24 fF, 9 fF of it from metal3 on the bars inside the
switch. The figure that S11 sees is the one with coupling, at every corner 0.13 pF above the
figure without coupling (0.832 pF at ss_cold, 0.853 pF at ss_hot, 0.747 pF at ff_cold).

With `extract no all` followed by `extract do capacitance` and `extract do coupling`, this
Magic (8.3.629) writes coupling capacitors of several pF on every net, 4.0 pF from rfp to bbip,
and the mixer bench stops on a port of 35 pF. Turning on every option again after `extract no
all` does not mend it. The default options, or `extract no` on the unwanted options alone
(length, adjust, resistance), give the figures above.

Nothing in the wiring can bring the port to 0.6 pF: the switch alone, with the kit's strips,
is at about 0.68 pF. The remaining lever is the switch width, which trades against the
on-resistance.
