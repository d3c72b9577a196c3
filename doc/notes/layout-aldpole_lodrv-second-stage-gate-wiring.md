# Second-stage gate wiring of the two-stage driver

The first drawing of the two-stage aldpole_lodrv kept the construction of the three-stage
cell. Every finger of the second stage was contacted at both ends, with metal1 from the
contacts up to straps of metal2 and metal3 above, between and below the devices. The straps
ran across the whole stage and the supply column to a trunk on the left, and the drain bars
were metal2 and metal3. Its merged extraction put 51.1 fF of wiring on stage1, the first
stage's output. The three-stage driver had 49.6 fF on stage2, the node that fed its 110 um
output stage, and 23.4 fF on its own stage1. Magic's full rules also found four metal1 spacing
errors (met1.2) between the rows of the second stage, where the metal1 of the P and of the N
reached the middle strap.

Cause: about 18 fF of stage1 is the kit's own drawing, as the devices extract alone: the
second stage's 32 gate fingers against their strips and well, and the first stage's drain
strips against its source strips. The rest was wiring. The metal1 from the contacts to the
straps was 0.85 to 1.1 um tall and crossed the guard rings, and the straps and the drain bars
coupled to the source bars beside them.

Fix: the second stage's contact bars stay under 0.3 um tall and run on metal1 alone to a metal2
trunk 0.5 um wide, left of the supply column, so no strap lies over the devices. The first
stage's drain bars are metal2 alone, and the three bars over the strips of every device are
0.7 um apart instead of 0.35 um. The first stage's gates are contacted at their inner ends
only, where the riser feeds them; the bars at the outer ends joined nothing but the fingers'
far ends. The table below gives the wiring on each net from the merged extraction (`make
layout`): the three-stage driver of commit 3075103, the first drawing (uncommitted tree of
branch drv2) and the drawing of commit b84fee6. The metal1 spacing errors went with the
middle strap.

| net | three-stage driver (fF) | first drawing (fF) | now (fF) |
|---|---|---|---|
| in | 2.47 | 5.95 | 4.67 |
| stage1 | 23.4 (stage2: 49.6) | 51.1 | 35.0 |
| out | 45.5 | 45.6 | 42.8 |

The wiring on in stays above the three-stage driver's, because the first stage has 56 um of
gate in 10 fingers against 11.5 um in 3. About 2.5 fF of it is the kit's own fingers.
