# Output wiring of the drawn amplifier

The first layout joined the drain buses of the NMOS rows to those of the PMOS rows through
three metal3 lanes of 1.6 um a side, and placed the sense resistors at the top of the column.
The lanes between the two groups of rows (about 76 um apart) came to about 0.75 ohm, close to
the 1 ohm allowed against an ro of about 220 ohm. Because the sense resistors hang on outp
and outn, the output lanes also ran the whole height of the column (about 300 um).

Widening the lanes to 2.6 um with metal4 over their whole length brings the lane resistance
between the row groups to about 0.23 ohm (0.047 ohm/sq on each layer), but raised the
extracted outp capacitance from 0.71 to 0.81 pF. The sense resistors were then moved under the
NMOS rows, so the output lanes stop at the top PMOS row. Outp is now 0.72 pF and outn
0.72 pF to vss in the merged extraction.

The drain buses within a row are metal2 of 2.8 um over the fingers, tapped by every lane, and
add a few tens of milliohms. The input side is set by the poly fingers: a 10 x 0.3 um
finger contacted at one end is about 530 ohm effective, about 1.3 ohm for the 400 fingers on
one input, against about 0.2 ohm for the 1.0 um input lanes.
