# Decoupling field behind a long grid

The first drawing of aldpole_decap took vddlo and vsslo to metal4 rails along the top and
bottom edges, with the ports at the rails' left ends and metal3 straps up the field. The
lumped extraction put 1.28 ohm between the vddlo port and the bulk capacitors' gates, against
a package loop whose impedance is about 2 ohm and an edge current of some 50 mA.

Cause: the bulk rows sat at the far end of 300 um metal3 straps from the vddlo rail, and the
rail itself is 3.5 ohm from end to end. The damp collector, 2 um of metal2 along the
resistor row, gave 2.06 ohm from its end to the damped gates.

Fix: metal4 stripes across the field, vddlo and vsslo in turn, join every strap of their net,
and six metal5 buses up the field join the stripes; the ports sit on the two middle buses at
the field's centre. A metal4 plate over the resistors' lower half doubles the damp
collector, and its label sits at the middle. The lumped extraction now gives 0.091 ohm to the
bulk gates, 0.27 ohm from the damp collector to the damped gates and 0.055 to 0.057 ohm on
vsslo (build/resist/aldpole_decap/lumped.txt).
