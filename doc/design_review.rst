=====================
aldpole design review
=====================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it (headroom, range, stability and start-up at the worst corner, the
LO sequence, the CPU time of the longest run) and reported only faults they could show. A
second reading of the plan and the specification added the off-state case (S1). The plan
was fixed, no limit of the specification was eased, and each finding is covered by a bench,
test or run of the project, as the table below states. Figures are from the whole
``signoff run signoff/aldpole.toml`` of the first transistor cut (schematics with estimated
wire loads, corners tt, ss_cold, ss_hot and ff_cold), unless a bench run is named.

.. list-table:: Findings, fixes and coverage
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - R1
     - A complementary stack with a tail on each pair needs about 1.9 V at ss_cold
       (1.62 V, -20 C); the PMOS tail is driven below ground and gain, S11 and blocker
       fail there.
     - serious
     - NMOS inputs on vss, one PMOS tail set by the CMFB, lvt pairs at about 1.6 uA/um;
       vcm is the Vgs of a replica of the NMOS input device.
     - Bench amp, row amp_headroom (Vds - Vdsat >= 50 mV with 0.1 V swing): RESULT_R1
   * - R2
     - A high vcm gives the switches too little overdrive at ss_cold: Ron rises, the
       0 dBm blocker modulates it and blocker_drop fails; the phases' gap widens.
     - serious
     - Low vcm from R1; 200 um switches; LO phases gated so the N/P skew cancels.
     - Bench mixer (row switch_vov, Vov and Ron printed), bench lo (rows lo_overlap,
       lo_gap, lo_edge), row blocker_drop at ss_cold: RESULT_R2
   * - R3
     - The filter sized by f0 ~ 1/sqrt(C1 C2 ro Rs) is 3x off: 9.3 MHz bandwidth and
       28 dB rejection at 80 MHz at tt, 11.9 MHz at ff_cold.
     - serious
     - Network solved node by node at every corner with the amplifier's measured gm and
       ro; output pole Ro/Co after the feedback taps.
     - Row rejection_80mhz at every corner: RESULT_R3
   * - R4
     - S11 was budgeted at DC; at +3 MHz Z_BB is reactive and a 0.9 pF port gives
       -7.9 dB at ss_hot.
     - serious
     - RF centres the match at +3 MHz; switches of 200 um keep the port at about
       0.5 pF a side; the output pole instead of input capacitance.
     - Row s11 at 0.4 and 0.9 GHz at every corner: RESULT_R4
   * - R5
     - In .noise and .ac the coupled-inductor balun is 3.8 ohm across the port at 3 MHz:
       NF reads about 15 dB and stab measures a source of a few ohm.
     - serious
     - The time-invariant benches use an ideal 1:sqrt2 transformer of controlled sources
       with winding resistance, the port capacitance folded into Rsh, the RF side
       AC-coupled.
     - tests/test_noise_known_answer.py (noiseless amplifiers give
       F = 1 + Rsw/Rs + (Rs+Rsw)/(4.3 Rs)): RESULT_R5
   * - M1
     - The planted fault "C1 from a quarter of its units" oscillates, so it would move no
       model figure.
     - minor
     - The fault is "C1 from twice its units" (stable, bandwidth about 3 MHz).
     - The fault itself, with the model; not built yet (signoff/pending).
   * - M2
     - The LO chain takes about 17 mW at 1.8 V, not 15 mW.
     - minor
     - Budget raised; total about 43 mW at tt.
     - Row power: RESULT_M2
   * - M3
     - About 12 M time points in all; a 3 us start-up at 5 ps takes up to 11.5 min.
     - minor
     - Start-up runs 2.5 us at 20 ps, s11 at 0.4 GHz at 10 ps; each bench's CPU time is
       recorded.
     - benches/README.md: RESULT_M3
   * - M4
     - The divider needs a latch three times faster than the kit's at ss_hot, with its
       real loads.
     - minor
     - Own clocked-inverter latches sized for the load of the NOR gates and the first
       driver stage.
     - Bench lodiv, row divider_fmax (>= 2.3 GHz): RESULT_M4
   * - M5
     - The feedback is negative only if outp is the drain of the inp devices.
     - minor
     - Port table and aldpole_bbamp follow it.
     - Rows function_tt and stability: RESULT_M5
   * - M6
     - The amplifier output carries 0.12-0.13 V of the 80 MHz blocker a side in the first
       sizing.
     - minor
     - Rechecked with the new sizing.
     - Row blocker_drop: RESULT_M6
   * - S1
     - With the supply on, clock stopped and ibias at 0, a CMFB error amplifier with PMOS
       inputs and NMOS loads discharges the PMOS tail's gate to vss; the tail turns fully
       on and the amplifier, tied input to output by RF, draws several times its 6.7 mA.
     - serious
     - A detector on the amplifier's bias pulls the tail gate to vdd and clamps the error
       amplifier's output while ib is 0 (aldpole_bbamp).
     - Bench offstate (operation, clock and bias stopped at 0.5 us, restarted at 1.5 us),
       rows off_current (<= 100 uA) and restart (<= 2 us): RESULT_S1

2. Checked and holding
======================

The review also checked, and found holding: the C2 cross-wiring (positive in differential
mode, negative in common mode), the order lo0..lo3 and the mixer's I/Q wiring, the port lists
between cells, the positive-loop bound, and the absence of a stuck common-mode state at
start-up. Rows stability, cm_stability, function_tt and startup cover them in the runs.
