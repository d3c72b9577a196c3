# Pad diodes: a near-short internal node that stopped two runs on another host

The CI run of commit f648893 failed on a host other than the one where run S7 (commit
c636501, the same circuit and benches) had passed. Two of the offstate bench's four runs
stopped with "doAnalyses: TRAN: Timestep too small; time = 3.14722e-07, timestep = 5e-23:
trouble with node bckp#branch" (at tt, and one more), and the model bench's transistor gain
deck (benches/model_gain.sp) at ss_cold stopped under the c1_double fault with "Error:
incomplete or empty netlist", which is what ngspice prints in batch mode when the run of a
.control section fails. Both decks hold the whole receiver with the pad ring of
benches/pad.spice. The same decks run to the end here, so the failure follows the host's
floating-point rounding, not the circuit.

Cause: the pad ring used the kit's plain diode subcircuits sky130_fd_pr__diode_pw2nd_11v0
and sky130_fd_pr__diode_pd2nw_11v0. Their body sets rs_int = 981e-12 ohm, a series
resistance that gives each diode an internal node tied to the pin by about 1e9 S. Newton's
current test then sees rounding of the node voltages times 1e9 S. The offstate deck at tt,
run by hand on the deck that signoff wrote (the 0.75 us transient, ngspice's `rusage all`),
read:

| pad ring | Newton iterations | time points | rejected | analysis time | off_ua |
|---|---|---|---|---|---|
| plain 11v0 diodes (as in S7) | 553,352 | 61,176 | 9,740 | 355 s | 6.4356 |
| no pad ring | 194,865 | 55,752 | 9,250 | 156 s | 6.0979 |
| 0.2 pF in place of the diodes | 184,933 | 52,567 | 7,221 | 141 s | 6.0980 |
| 11v0 diodes with rs_int = 0 (a copy of the kit's file, test only) | 184,854 | 52,537 | 7,201 | 132 s | 6.1392 |
| the kit's ESD diodes, esd_v5, area 81.17 (taken) | 184,901 | 52,544 | 7,195 | 121 s | 6.1392 |
| 1 nH of the package replaced by 1 mohm | 663,034 | 62,847 | 10,089 | 410 s | 6.4325 |
| gear integration, plain diodes | 887,795 | 90,398 | 18,812 | 546 s | 6.7677 |

So the package inductance and the integration method were not the cause, and the 0.30 uA
that the plain diodes added to off_ua was the near-short node's error, not leakage. The
blocker bench at ss_hot (`signoff sim signoff/aldpole.toml blocker --corner ss_hot
--samples 0`, then the same deck by hand) read drop_db 0.368 dB with the ESD diodes and
0.362 dB with the plain diodes at rs_int = 0, against 0.525 dB in S7, so most of S7's figure
there was that error too.

Fix: the pad ring uses the kit's ESD diode models, sky130_fd_pr__diode_pw2nd_05v5_esd_v5 and
sky130_fd_pr__diode_pd2nw_05v5_esd_v5. They wrap the same 11v0 junctions with area x 1.54, a
1.11 ohm series resistor (the ESD diode's own) and rs_int = 0, so area = 125/1.54 = 81.17
keeps the junction and its capacitance. The offstate bench at tt took 121 s in place of
355 s. benches/model.py now also prints the lines of a failed run that say why
("Timestep too small", "aborted"), not only those with the word "error".
