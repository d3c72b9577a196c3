# Model bench's switch sweep stalled with the final halves in the mixer

Once the final halves moved into aldpole_mixer, bench model could no longer drive a switch
gate from a port. The first version of its block deck (benches/model_blocks.sp) set the gate
through the mixer's vdd, with lob0 at 0 V and lob1 to lob3 on that vdd. The sweep of the
switch's current over Vgs and Vds (1309 points) had not finished after 5 CPU-minutes at tt,
where the whole block deck used to take about 30 s; its log held over 1800 rounds of gmin
stepping.

Cause: two sets of nodes had no device conducting. At the low end of the sweep the swept
mixer's vdd sits near v0 (0.56 V), so every final half there had its inputs at a rail and its
devices near threshold. And the LO chain's own supply, which ramps from 0 V in the transient,
was at 0 V in the dc analyses, so every node of the unpowered divider, drivers and final halves
floated.

Fix: lob0 sits a supply below the swept vdd (or at 0 V once that vdd passes the supply) and
lob1 to lob3 at the larger of the swept vdd and the supply, so every half's conducting device
is hard on and the other hard off. The LO chain's supply source carries {vdd} as its dc value,
which ngspice uses in op, dc and ac, while the transient still starts from 0 V. The sweep then
needs no gmin stepping.
