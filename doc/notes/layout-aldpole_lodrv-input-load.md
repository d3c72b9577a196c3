# LO stopped at the slow corners by the driver's input wiring

The first drawing of aldpole_lodrv fed every stage's gates at both ends through metal2 and
metal3 straps from a trunk that ran the cell's full height. In bench lo on the drawn driver and
mixer, the LO did not run at ss_hot or ss_cold: every gate net stayed low and the supply drew
2 mA. At tt and ff_cold the chain worked.

Cause: the input trunk and the first stage's straps put 10.9 fF of wiring on in. Today's
divider drives in from its gating NOR, whose 25% pulse at ss_hot only reaches 1.51 V of
1.62 V with the light load. With the extra load the pulse on phase0 peaked at 1.38 V, the first
stage's output fell only to 0.33 V and the pulse was lost within the driver.

Fix: the first stage has no straps and no input trunk. Both ends of its fingers are joined on
metal1 and its two gates meet in a narrow metal1 riser, with the in pin on metal1 beside it.
The wiring on in is now 2.4 fF, and the LO runs at every corner. The pulse on phase0 still
peaks at 1.51 V at ss_hot, which leaves that corner sensitive to any further load on the
divider's outputs.
