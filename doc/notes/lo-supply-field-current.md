# LO supply field sized for too little current

A first supply run of the LO chain and the mixer's final halves, with 264 pF across vddlo and
vsslo as ideal capacitors (132 pF direct, 132 pF behind 2.75 ohm) and 1 nH and 0.1 ohm on
each pin, gave 16.3 mV of droop in steady state and 60.6 mV after a 20 ns clock stop at ff_cold
(scratch copy of benches/droop.sp with ideal elements in place of aldpole_decap).

Cause: the 264 pF came from an average LO current of 11.8 mA. After the switches, drivers and
final halves were sized together, the chain draws 19.7 mA at ff_cold (bench lo prints
lo_power_mw = 38.9 there). A restart steps that current into the package loop, and its first
dip is about the current times sqrt(L / C): 19.7 mA x sqrt(2 nH / 264 pF) = 54 mV, before the
edges' own droop. Damping shortens the ring that follows but does not lower that first dip.

Fix: the field is about 500 pF, half of it behind the damping resistors, which are sized
near sqrt(2 nH / 500 pF) = 2 ohm. With ideal elements the same run gave 12.1 mV steady and
43.0 mV at restart (250 pF, 250 pF, 2.5 ohm); 400 pF left 1.1 mV of margin at restart. The
drawn cell aldpole_decap holds 2 x 1536 fingers of 10/2 um in 91,813 um2 and measures 500 to
510 pF (bench decap). With it, bench droop gives 17.5 mV steady and 45.0 mV at restart at
ff_cold. The kit's
model of res_generic_po leaves out the resistors' heads (1.9 um of poly and a row of contacts
at each end, about 1.1 ohm for the fourteen); with 1.08 ohm added to the damp branch in a
scratch copy of the extraction, the restart droop at ff_cold was 46.8 mV.
