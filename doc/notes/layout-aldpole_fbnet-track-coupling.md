# Wiring coupling between the input and output tracks

Every row of the array carries nine metal5 tracks. In the first floorplan the inp track lay
between the outp track and the vss track in every row, and the inp trunk beside the outp
trunk. The extraction gave 3.49 pF between inp and outp against 4.13 pF between inp and an,
that is 109 fF a C1 unit against 88 fF a C2 unit, and 1.46 pF from inp to vss. By
calculation the extra 0.67 pF of C1 moves C2/C1 from 1.469 to about 1.452, which spends
1.2% of the 2% that the c2_c1_ratio row allows. The capacitance from inp to vss loads the
virtual ground, which the top plates on the input were meant to keep light.

Cause: the inp track ran beside outp in all ten rows, so the coupling of two parallel metal5
tracks 1.6 um apart went to C1 alone, and its other neighbour was vss.

Fix: the track order is yp, outp, inp, an, vss, ap, inn, outn, yn from top to bottom, so the
inp track runs between outp and an (inn between ap and outn), and the vss trunk lies between
the inp and outp trunks. With 29.20 um units the extraction gives 3.42 pF between inp and
outp, 4.56 pF between inp and an and 0.99 pF from inp to vss, and bench fbnet gives
C2/C1 = 1.474 to 1.476 over the four corners. An order that alternated between rows (inp
beside outp in one row and beside an in the next, vss on its other side) balanced the ratio
as well but left 1.46 pF from inp to vss.
