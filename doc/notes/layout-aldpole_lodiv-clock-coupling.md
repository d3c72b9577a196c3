# Clock tracks beside the latch outputs

The first drawing of aldpole_lodiv ran six metal2 tracks the whole width of the cell between
the PMOS and NMOS rows, in the order i, q, ckp, ckn, qb, ib. Its extraction (uncommitted tree
of branch div) gave 4.20 fF from ckp to q and 4.29 fF from ckn to qb, against 1.0 to 1.3 fF
from either clock to the other latch outputs.

Cause: each clock track ran beside one latch output for 38 um at 0.3 um spacing. A rising ckp
then pushes q up at the instant lo0 = nor(q, ckn) opens, while the falling ckn pulls qb down
as lo2 = nor(qb, ckn) opens, so the two I phases see opposite disturbances.

Fix: the clocks left the channel. Each clock gate rises on metal2 over its own device to a
metal3 track over the PMOS row or the NMOS row, and ckp and ckn swap places between the two
rows. In the extraction of commit 7f13d78 every clock couples 0.47 to 0.71 fF to each latch
output, and the clocks carry 18.09 fF (ckp) and 18.10 fF (ckn) of wiring.
