# LO gap with three PMOS transitions on the rising path

With the divider's phases retimed by NOR gates (a res_high_po in each pull-up) into the
three-stage driver and the mixer's final halves, bench lo on the drawn cells gave a least gap
of 8.8 ps at ff_cold but 109 ps (10.1% of the period) at ss_cold and 67 ps at ss_hot (`signoff
sim signoff/aldpole.toml lo`, commit fc58fc6). The resistor had been sized on a schematic
prototype, which gave 11.5 ps and 50 ps.

The delay of each transition from the clock edge to the switch gate, at half the supply (the
gate at the switch threshold), was read from the same run. Each row pairs a transition on the
path of the gate's rise with the one on the path of its fall.

| stage | rise path, ss_cold | fall path, ss_cold | rise path, ff_cold | fall path, ff_cold |
|---|---|---|---|---|
| NOR | 89 ps (PMOS) | 39 ps (NMOS) | 48 ps | 29 ps |
| first inverter | 103 ps (NMOS) | 104 ps (PMOS) | 61 ps | 61 ps |
| second inverter | 116 ps (PMOS) | 76 ps (NMOS) | 60 ps | 57 ps |
| third inverter (lob) | 83 ps (NMOS) | 107 ps (PMOS) | 42 ps | 63 ps |
| final half to threshold | 84 ps (PMOS) | 44 ps (NMOS) | 29 ps | 23 ps |

Cause: the gate's rise follows three PMOS-driven transitions and its fall only two. At ss_cold
(1.62 V, cold) the PMOS are weak against the NMOS, so the rising path loses about 60 ps more
than it does at ff_cold, on top of the 40 ps that a threshold at 80% of the supply costs the
rising edge there. No resistor value gives both a positive gap at ff_cold under the clock
port's skew and at most 5% at ss_cold.

Fix: the gating is a NAND (resistor in its series pull-down) and the driver two inverters, so
that each edge's path holds two PMOS and two NMOS transitions. The gap then comes from the
NAND's resistor and the strong NMOS of the driver's first stage, both on the fall path of the
gate's rise. A prototype with the drawn mixer gave 11.8 ps at ff_cold and 4.4% at ss_cold
before the cells were drawn again.
