# Gating resistors too short for Magic's DRC

The first drawing of the NAND gating gave R1 to R4 the kit's least length, 0.5 um, at a width
of 1.41 um. LVS matched, but `signoff run signoff/aldpole_lodiv.toml --only drc,lvs,pex`
(uncommitted tree of branch div2) reported Magic's 'xhrpoly resistor width < 0.35um (P+
poly.1a)' once on the body of each resistor, and no other DRC error.

Cause: Magic's res_high_po PCell lets each contact head reach 0.08 um into the length, so at
l = 0.5 um it draws a body 0.34 um long, while the extraction still reports l = 0.5 um.

Fix: the resistors are 0.51 um long in the schematic and in the layout (`resistor_l` in
layout/aldpole_lodiv.tcl). The body is then 0.35 um long and the cell is DRC clean. The kit's
model gives 395 ohm at tt, against 393 ohm at 0.5 um.
