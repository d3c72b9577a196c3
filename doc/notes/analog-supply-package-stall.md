# Analog supply through the package: the blocker run at ss_hot did not finish

With every pin of aldpole_rx through 1 nH and 0.1 ohm of package in benches/rx_bench.spice
(commit a3d52eb), the clean-clone sign-off of that commit (run S10) passed 34 of its 35 spec
items, and the blocker bench at ss_hot gave no value: "ngspice had not finished after 30
minutes". Its first transient (the small tone alone) had ended after 4 minutes, and the
second (with the 0 dBm blocker) was still running. By-hand runs at that corner and commit, each
the blocked transient alone from the deck that signoff wrote, gave:

| supply pins through the package | blocked transient |
|---|---|
| all four (vdd, vss, vddlo, vsslo) | not finished after 6 minutes, stopped |
| vddlo and vsslo only, vdd and vss ideal | 146 s, 56,956 time points |
| none | 164 s, 59,500 time points |

Cause: the analog pair has no decoupling on the die. The amplifiers, the bias, the vcm
replica and the mixer's deep n-well hang on vdd and vss with only their own small
capacitances, so 1 nH a pin leaves a lightly damped loop far above the LO frequency, which the
blocker's large RF swing keeps ringing and the time step must follow. A chip has to decouple
that pair too. The LO pair has its field (aldpole_decap), which damps its package loop.

Fix for now: benches/rx_bench.spice keeps the package on rfp, rfn, vddlo and vsslo, and ties
vdd and vss to the bench's ideal supply. The analog pair's package waits for an on-die field
of its own, and signoff/pending (package_and_pins) says so.
