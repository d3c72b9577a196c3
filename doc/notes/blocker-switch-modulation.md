# Blocker drop at ss_cold set by the switches

The first transistor cut gave blocker_drop = 0.997 dB at ss_cold against the 1 dB limit, and
the same bench with a 10 ps step gave 1.014 dB, so the row was decided by the time step.

Cause: the 0 dBm blocker at +80 MHz swings the RF side of every on switch by about 0.14 V peak,
while the switch overdrive at ss_cold was 0.26 V. The channel's resistance follows that swing,
so the wanted tone is mixed with a modulated on-resistance and falls. The amplifier output
carries the blocker too, but less. The blocker bench now prints both swings beside drop_db
(the peak a side of the 80 MHz tone at the RF nodes and at the amplifier outputs, from the
blocked run). With the switches' bodies tied to their baseband nodes, on the merged extraction
of the drawn mixer and amplifier (network as schematic), at 0.6 us with the least-squares fit:

| corner | drop_db | rf_swing_mv | amp_swing_mv | switch vov_v |
|---|---|---|---|---|
| tt | 0.262 | 84.6 | 93.3 | 0.659 |
| ss_cold | 0.621 | 134.9 | 75.8 | 0.334 |
| ss_hot | 0.480 | 148.0 | 71.4 | 0.500 |
| ff_cold | 0.288 | 63.0 | 110.1 | 0.838 |

The drop follows the ratio of the RF swing to the switch overdrive, not the amplifier's
swing: ff_cold has the largest amplifier swing and nearly the smallest drop. With the network
extracted too, and a 10 ps step, the sign-off run of commit ae727e4 gives 0.613 dB at ss_cold.

Fixes tried against the project's target of 0.6 dB at every corner. Attempts 2 and 3 ran in
copies with the schematic mixer (the amplifier and network extracted), blocker at ss_cold.
1. The switches' bodies tied to their baseband nodes in isolated p-wells (deep n-well on
   vdd). Overdrive at ss_cold 0.26 to 0.334 V. drop_db at ss_cold 0.997 to 0.646 dB with
   every cell as schematic, and 0.621 dB with the mixer and amplifier extracted. Kept.
2. Switches of 240 um (24 fingers) instead of 200 um: drop_db 0.631 dB, no better, because the
   larger gate load slows the switch-gate edges (62.7 ps at ss_hot, over the 60 ps of
   lo_edge), and S11 at ss_hot and 0.9 GHz moved to -10.67 dB. Not kept.
3. The same switches with the drivers' last two stages a fifth wider: drop_db 0.606 dB,
   lo_edge 59.0 ps at ss_hot, lo_gap 4.48% at ss_cold and 3 mW more LO power. Still over
   0.6 dB, and it spends the margins of lo_edge and lo_gap. Not kept.

The second and third attempts show that the drop also follows the speed of the switch-gate
edges: while a gate crosses the threshold the switch is partly on, and its resistance is then
most sensitive to the blocker's swing. The target stays missed with 0.606 dB as its best
figure (attempt 3, not kept). The locked limit of 1 dB is met with about 0.38 dB of margin.
