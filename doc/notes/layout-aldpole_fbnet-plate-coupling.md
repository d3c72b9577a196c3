# Plate coupling of the MIM units in the merged extraction

The unit was first drawn 29.35 um square, from the 4.5% that Magic was expected to add
between the plates. The merged extraction then gave two different wrong answers, depending
on the options of layout/extract.tcl.

With `extract no all` and `extract do capacitance`, it held no coupling at all: 55.7 pF
between inp and outp against the schematic's 58.2 pF for 30 x 30 um units, and 10.3 pF of
wiring against the 31.5 pF that signoff's own Magic extraction finds, which signoff refuses
(under half).

With `extract do coupling` added after `extract no all`, it gave 40.6 pF of coupling between
inp and outp and 55.5 pF between inp and an on top of the devices, about 1.1 pF a unit, and
11 fF from each top plate to the substrate. Enabling adjust and length as well did not change
this. The same cell extracted with Magic's default options (coupling, adjust and length on,
resistance off) gives 76 fF between the plates of a lone unit, 3 fF from its top plate and
18 fF from its bottom plate to the substrate, and agrees with signoff's flat extraction to
1% (4.34 pF between inp and an).

Cause: the coupling that Magic computes after `extract no all` is wrong for the MIM unit
cells, which are subcells of the array. It is not a property of the layout.

Fix: the extraction keeps Magic's default options and turns off resistance and length.
With it each unit carries about 95 fF between its plates and tracks (5%, not 4.5%), so the
unit is 29.20 um square. The table below compares the merged extraction at tt with the
schematic's 30 x 30 um units.

| capacitance | schematic, 30 x 30 um | devices, 29.20 um | coupling | extracted total |
|---|---|---|---|---|
| inp to outp (C1P) | 58.18 pF | 55.13 pF | 3.42 pF | 58.55 pF (+0.6%) |
| inp to an (C2P) | 85.45 pF | 80.97 pF | 4.55 pF | 85.53 pF (+0.1%) |
