# Mixer port capacitance above 0.6 pF

The mixer bench gave cport_pf = 0.557 pF at tt on the schematic of the first cut (200 um
switches of 10 um fingers), 0.672 pF on a merged extraction without coupling capacitance and
0.801 pF on one with coupling (default extract options, fingers merged), against about 0.6 pF
a side.

Without coupling, Magic computes capacitance to substrate only, 124 fF of wiring on rfp. With
coupling, rfp carried 253 fF of wiring capacitance, of which 221 fF went to the four baseband
nodes (55 fF a switch) and none to the substrate, because all of rfp lies over the deep
n-well. Of the 55 fF a switch, 31 fF was between the kit's own interleaved source and drain
strips (local interconnect and metal1 on every strip, 1.5 fF a pair), as the kit's cell
extracts alone. The comb bars added about 24 fF, 9 fF of it from metal3 on the bars inside the
switch. The figure that S11 sees is the one with coupling.

With `extract no all` followed by `extract do capacitance` and `extract do coupling`, this
Magic (8.3.629) writes coupling capacitors of several pF on every net, 4.0 pF from rfp to bbip,
and the mixer bench stops on a port of 35 pF. Turning on every option again after `extract no
all` does not mend it. The default options, or `extract no` on the unwanted options alone
(length, adjust, resistance), give the figures above.

The 240 um switch of 48 fingers of 5 um raised the schematic's port to 0.665 pF at tt
(0.738 pF at ss_hot). Its first comb, five bars like the old one, put 302 fF of wiring on rfp
and gave 1.08 pF at ss_hot on the merged extraction. The comb now has three bars (bb, rf, bb)
with 0.6 um between the rf bar and the bb bars, which took 37 fF off; rfp carries 265 fF, of
which 54 fF goes to each baseband node (37 fF of it the kit's strips, 0.77 fF a pair of 5 um
strips), 7 fF to each switch's gate net and 15 fF to rfn. The mixer bench on the merged
extraction gives the figures below (`signoff sim signoff/aldpole.toml mixer`, uncommitted
tree of branch mix).

| corner | cport_pf |
|---|---|
| tt | 0.974 |
| ss_cold | 1.015 |
| ss_hot | 1.043 |
| ff_cold | 0.905 |

Nothing in the wiring brings the port back to 0.85 pF: the kit's strips alone hold 0.15 pF of
it. Cutting their metal1 back to the bars took 100 fF off rfp but put 3.5 ohm on the bb side
(layout-aldpole_mixer-gate-net-capacitance.md). The remaining lever is the switch width, which
trades against the on-resistance.
