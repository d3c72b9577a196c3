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
``signoff run signoff/aldpole.toml`` of the first transistor cut on commit 00a7ae0, in the
``.ci/run`` of a clean clone (schematics with estimated wire loads, corners tt, ss_cold, ss_hot
and ff_cold), unless a bench run or test is named.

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
     - Bench amp, row amp_headroom (Vds - Vdsat >= 50 mV with 0.1 V swing): 134 mV at ss_cold (213 mV tt); the PMOS tail keeps Vds = 0.39 V at ss_cold (bench amp); gain, s11 and blocker_drop met at ss_cold.
   * - R2
     - A high vcm gives the switches too little overdrive at ss_cold: Ron rises, the
       0 dBm blocker modulates it and blocker_drop fails; the phases' gap widens.
     - serious
     - Low vcm from R1; 200 um switches; LO phases gated so the N/P skew cancels.
     - Bench mixer (row switch_vov, Vov and Ron printed), bench lo (rows lo_overlap,
       lo_gap, lo_edge), row blocker_drop at ss_cold: Vov 0.26 V at ss_cold against the 0.3 V of switch_vov, so it stands in signoff/pending; Ron 6.6 ohm tt, 10.7 ohm ss_cold, 12.0 ohm ss_hot. No overlap at any corner, gap 4.48% at ss_cold, edges 56.2 ps at ss_hot. blocker_drop 0.997 dB at ss_cold: met, with 0.003 dB of margin.
   * - R3
     - The filter sized by f0 ~ 1/sqrt(C1 C2 ro Rs) is 3x off: 9.3 MHz bandwidth and
       28 dB rejection at 80 MHz at tt, 11.9 MHz at ff_cold.
     - serious
     - Network solved node by node at every corner with the amplifier's measured gm and
       ro; output pole Ro/Co after the feedback taps.
     - Row rejection_80mhz at every corner: 34.1 dB at ff_cold, 38.4 dB at tt. Row bandwidth, from the model: 4.93 to 8.23 MHz in the sign-off run named in the README.
   * - R4
     - S11 was budgeted at DC; at +3 MHz Z_BB is reactive and a 0.9 pF port gives
       -7.9 dB at ss_hot.
     - serious
     - RF centres the match at +3 MHz; switches of 200 um keep the port at about
       0.5 pF a side; the output pole instead of input capacitance.
     - Row s11 at 0.4 and 0.9 GHz at every corner: -11.4 dB worst (ss_hot, 0.9 GHz), -14.9 dB at tt and 0.4 GHz.
   * - R5
     - In .noise and .ac the coupled-inductor balun is 3.8 ohm across the port at 3 MHz:
       NF reads about 15 dB and stab measures a source of a few ohm.
     - serious
     - The time-invariant benches use an ideal 1:sqrt2 transformer of controlled sources
       with winding resistance, the port capacitance folded into Rsh, the RF side
       AC-coupled.
     - tests/test_noise_known_answer.py (noiseless amplifiers give
       F = 1 + Rsw/Rs + (Rs+Rsw)/(4.3 Rs)): 1.326 dB against 1.322 dB from the formula at Rsw 5 ohm; stab's loop gain at tt is 0.65, 1.05 and 1.69 at low frequency for rs = 25, 50 and 100 ohm. noise_figure 5.26 dB worst (ss_hot).
   * - M1
     - The planted fault "C1 from a quarter of its units" oscillates, so it would move no
       model figure.
     - minor
     - The fault is "C1 from twice its units" (stable, bandwidth about 3 MHz).
     - Fault c1_double fails spec:bandwidth at every corner (2.29 to 3.50 MHz in the
       sign-off run named in the README).
   * - M2
     - The LO chain takes about 17 mW at 1.8 V, not 15 mW.
     - minor
     - Budget raised; total about 43 mW at tt.
     - Row power: 42.4 mW at tt; bench lo gives 18.1 mW for the LO chain at tt.
   * - M3
     - About 12 M time points in all; a 3 us start-up at 5 ps takes up to 11.5 min.
     - minor
     - Start-up runs 2.5 us at 20 ps, s11 at 0.4 GHz at 10 ps; each bench's CPU time is
       recorded.
     - benches/README.md: the longest bench at one corner is blocker, 8.3 min at tt; the whole run took 28 min on 8 cores.
   * - M4
     - The divider needs a latch three times faster than the kit's at ss_hot, with its
       real loads.
     - minor
     - Own clocked-inverter latches sized for the load of the NOR gates and the first
       driver stage.
     - Bench lodiv, row divider_fmax (>= 2.3 GHz): 2.4 GHz at ss_cold and 2.6 GHz at ss_hot, latch delay at most 135 ps (ss_cold).
   * - M5
     - The feedback is negative only if outp is the drain of the inp devices.
     - minor
     - Port table and aldpole_bbamp follow it.
     - Rows function_tt and stability: function_tt 0.002 deg at tt; stability at least 107.5 deg. The planted fault with Ra1 shorted reads -12.7 deg (ss_cold, rs = 100).
   * - M6
     - The amplifier output carries 0.12-0.13 V of the 80 MHz blocker a side in the first
       sizing.
     - minor
     - Rechecked with the new sizing.
     - Row blocker_drop: 0.29 dB at tt, 0.997 dB at ss_cold; the output swing at 80 MHz was not printed.
   * - S1
     - With the supply on, clock stopped and ibias at 0, a CMFB error amplifier with PMOS
       inputs and NMOS loads discharges the PMOS tail's gate to vss; the tail turns fully
       on and the amplifier, tied input to output by RF, draws several times its 6.7 mA.
     - serious
     - A detector on the amplifier's bias pulls the tail gate to vdd and clamps the error
       amplifier's output while ib is 0 (aldpole_bbamp).
     - Bench offstate (operation, clock and bias stopped at 0.5 us, restarted at 1.5 us),
       rows off_current (<= 100 uA) and restart (<= 2 us): 0.97 uA at most (ss_hot) with clock and bias stopped after operation; restart within 0.090 us at every corner.

2. Review of the layout and the sign-off's cost
===============================================

A second reading, by a reviewer who had no part in the plan, took the plan's Layout and
Sign-off cost sections and the first transistor cut's netlists and figures, and worked cases
by hand. The plan was fixed and no limit was eased. The rows below also hold the cases found
while the margins were closed. Figures are from the runs named in each row; "sign-off run"
is the whole ``make check`` of the ``.ci/run`` on a clean clone of the commit named in the
README's results.

.. list-table:: Findings of the second reading and of the margin work
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - L1
     - LVS would refuse the three drawn cells: their schematics held ideal wire-load
       capacitors, C1 and C2 had the wrong plate order, and fbnet had no vss.
     - serious
     - Wire loads removed from the drawn cells; C1 and C2 written with the amplifier input
       (top plate) first; Ca and Co in their drawn order; fbnet has a vss port for the
       resistor bodies and a substrate tap.
     - The three analog configurations (signoff/aldpole_mixer.toml, aldpole_bbamp.toml,
       aldpole_fbnet.toml): DRC clean and LVS matched in the sign-off run.
   * - L2
     - Benches probed devices by name, which vanish on extraction.
     - serious
     - The CMFB sense node cms and the error amplifier input cmi are ports joined in
       aldpole_bb, so stab opens the loop there; amp and mixer take Vth, Vdsat and gm from
       replicas the bench owns; noise finds the network's resistors by the pattern
       onoise_r.xnet. (noise-resistor-names.md).
     - Every row of signoff/aldpole.toml runs on the merged extractions of the three drawn
       cells in the sign-off run.
   * - L3
     - blocker_drop had 0.003 dB of margin at ss_cold, less than the 0.017 dB that a 10 ps
       step moved it.
     - serious
     - The switches' bodies are tied to their baseband nodes in isolated p-wells; the
       overdrive at ss_cold rose from 0.26 to 0.334 V.
     - Bench blocker prints rf_swing_mv and amp_swing_mv beside drop_db; the drop follows
       the RF swing over the overdrive (blocker-switch-modulation.md). Figures in row B1.
   * - L4
     - The sign-off took 385 CPU-minutes; the listed levers could not reach 200.
     - serious
     - A least-squares fit of the known tones over a 0.35 us window after 0.25 us of
       settling replaces the 1 us DFT window (tone-fit-settling.md); steps of 7.5 ps (gain)
       and 10 ps (blocker, s11), each checked at its worst corner; start-up runs 0.5 us and
       the off state 1 us; merged-finger extraction.
     - benches/README.md, section 1: CPU-minutes of the clean-clone run.
   * - L5
     - Gate resistance that no row can see (the extraction is capacitance only).
     - serious
     - Switch fingers contacted at both ends; amplifier input fingers 10 um.
     - Estimates with the gate resistance added in the bench (``--at rgate``):
       lo-edge-gate-resistance.md (61.4 ps at ss_hot with the distributed estimate, over
       the 60 ps of lo_edge, in signoff/pending) and NF 5.37 dB at ss_hot with 1.3 ohm a
       side (5.29 dB without), runs of commit e25e67f.
   * - L6
     - Ca (5 units) and Co (7 units) join two nodes with odd counts; re-centring by dropping
       units cannot work.
     - minor
     - Top plates of Ca and Co on ap and yp, written so in the schematic; the unit is
       29.20 um instead of 30 um to take up the extracted 5% between plates.
     - Row c2_c1_ratio of signoff/aldpole_fbnet.toml (1.474 to 1.476); C1 extracts to
       58.55 pF against 58.18 pF of the 30 um schematic.
   * - B1
     - Which mechanism takes the blocker drop at ss_cold.
     - serious
     - The switches' on-resistance modulated by the blocker's swing at the RF nodes, shown
       by the swings printed beside drop_db at every corner.
     - Row blocker_drop; the project's target of 0.6 dB on the schematic is missed at
       ss_cold (see the README), with three attempts in blocker-switch-modulation.md.
   * - LO1
     - The LO chain had no mismatch run, and the divider's escape from its false mode
       rested on a keeper ratio that no mismatch run had checked.
     - serious
     - Own rows lo_overlap_mismatch (ff_cold) and lo_gap_mismatch (ss_cold) with 10
       samples; bench lodiv_start forces i = ib, q = qb and rows lodiv_escape and
       lodiv_escape_mismatch hold the escape to 10 LO periods.
     - Sign-off run; escape within 0.4 LO periods at every corner and crossing.
   * - IQ1
     - Which block's mismatch sets the I/Q gain error (0.397 dB in the first cut's run).
     - minor
     - Bench gain prints per sample the four LO pulse widths at the switch threshold, each
       amplifier's input common mode and offset, and the I and Q gains. The I-minus-Q gain
       follows the difference of the two amplifiers' common modes, about 0.045 dB a mV,
       which the CMFB error amplifier was taken to set; its pair and mirror were sized up
       for matching. Two more sizings (twice and four times the area) changed nothing: a DC
       current that the mixer pumps between the I and Q baseband nodes sets the input
       common modes (cmfb-offset-iq-gain.md).
     - Stretch row iq_mismatch, 10 samples at tt, in the sign-off run (README).
   * - X1
     - Crossed corners: the amplifier's off current through its lvt tail at fs, 85 C,
       1.62 V (107 uA for the receiver against 100 uA); its headroom at ff and fs, 85 C,
       1.62 V.
     - serious
     - Tail and mirror diode on regular-threshold devices (amp-tail-leakage-hot.md); the
       input pair's body on vdd, MDR 80/0.5 and MC3/MC4 16/2 for the headroom
       (amp-headroom-hot-low.md).
     - doc/crossed_corners.md (off_ua and amp_headroom at both crossings, runs of commit
       16daf2e); own rows off_current_hot_low and amp_headroom_hot_low (104.2 mV in a run
       of bench amp, not yet in a sign-off run).

3. Checked and holding
======================

The review also checked, and found holding: the C2 cross-wiring (positive in differential
mode, negative in common mode), the order lo0..lo3 and the mixer's I/Q wiring, the port lists
between cells, the positive-loop bound, and the absence of a stuck common-mode state at
start-up. Rows stability, cm_stability, function_tt and startup cover them in the runs.

4. Design failures met
======================

Each failure met while building the receiver has a short note in doc/notes/ with its
failing case, cause and fix. The table below lists them.

.. list-table:: Design failures and their notes
   :header-rows: 1
   :widths: 40 60

   * - note
     - failure
   * - cmfb-polarity.md
     - CMFB error amplifier wired as positive feedback held the amplifier off
   * - cmfb-off-state.md
     - off state drew 41 uA at ss_cold before the error amplifier's output was clamped
   * - narrow-nfet-no-operating-point.md
     - a 0.42 um nfet_01v8 gave no operating point at the ss corner
   * - lti-quadrature-loading.md
     - the time-invariant network loaded I with Q, so the loop gain never reached 1
   * - lodiv-toggle-limit.md
     - divider toggled only to 2.2 GHz at ss_hot with its first latch sizes
   * - lodiv-symmetric-start.md
     - divider operating point on its balanced state
   * - lodiv-false-mode.md
     - divider locked with i = ib and q = qb after power-up at ss_hot
   * - lo-gating-skew.md
     - NAND gating made the phase skew follow the N/P ratio of the corner
   * - lodrv-edge-ss-hot.md
     - switch-gate rise of 60.4 ps at ss_hot
   * - lo-bench-replica-kickback.md
     - gate kick-back pulled the bench's vcm replica down
   * - mixer-switch-overdrive.md
     - switch overdrive 0.24 V at ss_cold with 5 um fingers, 0.26 V with 10 um; met at
       0.334 V with the bodies in isolated p-wells
   * - blocker-switch-modulation.md
     - blocker drop at ss_cold set by the switches' on-resistance under the blocker's swing
   * - tone-fit-settling.md
     - the tone fit's window started before the receiver had settled at ss_cold
   * - noise-resistor-names.md
     - the noise bench named resistors that the extraction renames
   * - lo-edge-gate-resistance.md
     - the switch-gate rise passes 60 ps at ss_hot once the gate resistance is estimated
   * - amp-tail-leakage-hot.md
     - off state leaked 51 uA through the lvt tail at fs, 85 C
   * - merged-fingers-mismatch.md
     - merged fingers drew the mismatch of a single finger
   * - cmfb-offset-iq-gain.md
     - the CMFB error amplifier's offset set each path's current and the I/Q gain error
   * - layout-aldpole_mixer-flat-extraction.md
     - a hierarchical extraction gave zero junction areas to seven of the eight switches
   * - layout-aldpole_mixer-port-capacitance.md
     - the drawn mixer's port capacitance is 0.75 to 0.85 pF a side against the 0.6 pF
       budget
   * - layout-aldpole_mixer-wiring-resistance.md
     - contact and wiring resistance of a switch path, which the capacitance-only
       extraction leaves out
   * - layout-aldpole_bbamp-rebuild-short.md
     - a rebuild drew over the previous cell and shorted every net to ib
   * - layout-aldpole_bbamp-output-lanes.md
     - output wiring resistance brought from about 0.75 to 0.23 ohm
   * - layout-aldpole_bbamp-cmfb-source-headroom.md
     - amp_headroom at ss_cold fell from 134 to 114 mV with the bench's own 10 uA bias
   * - layout-aldpole_fbnet-top-plate-via.md
     - a MIM top-plate via trap of the drawn network
   * - layout-aldpole_fbnet-plate-coupling.md
     - extracted coupling between plates and the unit's size
   * - layout-aldpole_fbnet-track-coupling.md
     - coupling of the input tracks in the drawn network
   * - mixer-on-resistance.md
     - switch on-resistance about 30% above its budget, and the contacts that the
       extraction leaves out
   * - model-cmfb-stamp.md
     - the model's first run read 29 dB below the transistors: its CMFB conductance loaded
       the differential mode
   * - model-edge-measure.md
     - the model bench read an LO fall time of -1.06 ns at ss_cold
   * - lo-overlap-device-order.md
     - the redrawn schematics dealt new mismatch dice, and one LO sample overlapped by
       0.26 ps at ff_cold
   * - bias-mirror-output-current.md
     - the bias mirror's outputs gave 6 to 12% less than 10 uA at L = 1 um
   * - layout-aldpole_lodiv-resistor-spacing.md
     - the divider's first drawing broke the resistor to N+ diffusion spacing (rpm.3)
   * - layout-aldpole_lodiv-clock-coupling.md
     - ckp and ckn beside q and qb coupled about 4.2 fF each
   * - layout-aldpole_lodiv-output-wiring.md
     - 19 to 20.5 fF of wiring on each latch output held the divider to 2.2 GHz at ss
   * - layout-aldpole_lodiv-resistor-length.md
     - a 0.5 um gate resistor failed Magic's poly resistor width rule; drawn at 0.51 um
   * - layout-aldpole_lodrv-input-load.md
     - 10.9 fF on the driver's input stopped the LO at ss_hot and ss_cold
   * - layout-aldpole_lodrv-second-stage-gate-wiring.md
     - the two-stage driver's first drawing put 51 fF on the first stage's output
   * - layout-aldpole_lodrv-gate-pad-area.md
     - bare gate pads of the kit's drawing broke the metal1 minimum area
   * - layout-aldpole_mixer-lumped-contacts.md
     - a continuous poly contact strip read 145 ohm a gate in Magic's resistance network
   * - layout-aldpole_mixer-gate-net-capacitance.md
     - the final halves' drain and source metal loaded the gate nets (lo_edge 56.75 ps)
   * - layout-via1-strip-enclosure.md
     - via.5a errors at vias over the kit's 0.23 um strips once the GDS is read back
   * - model-switch-sweep-gate-drive.md
     - the model bench's switch sweep stalled once the gate was behind a final half
   * - lo-gap-final-halves.md
     - with the last stage in the mixer the hand-set LO gap overlapped by 7.9 ps at ff_cold
   * - lo-gap-pmos-transitions.md
     - NOR retiming into three inverters gave a 10% LO gap at ss_cold against 9 ps at
       ff_cold: three PMOS transitions on the rising path
   * - noise-stab-switch-replica.md
     - the time-invariant benches took the switch from a kit device and the port as a
       fixed 0.85 pF, both low once contacts and 240 um switches were in
   * - model-block-deck-gmin.md
     - the model bench's block deck took about 2 minutes at tt once the LO chain and the
       final halves were in it: gmin stepping at every point of its dc sweeps
   * - fault-slave-latch-retimed.md
     - the planted slave latch on ckp passed function_tt once the gating was retimed by the
       clock (phase error 0.29 deg, I gain 6.4 dB below Q)
   * - lo-bench-lost-phase.md
     - bench lo stopped on a lost LO phase, so the planted gate_clock_swapped was an error,
       not a catch
   * - model-mixer-off-gate-band.md
     - the model's mixer deck needed gmin stepping at every dc point at ff_cold (137 s), and
       read cport 3.5% low there: an on nfet_01v8 with Vgs of 1.4 to 2.1 V fails Newton
   * - amp-headroom-hot-low.md
     - amp_headroom -13.2 mV at ff and -72.0 mV at fs, 85 C, 1.62 V; the review's remedy
       gave 31.1 mV at fs
   * - lo-supply-field-current.md
     - a 264 pF field let the LO supply droop 60.6 mV at a clock restart: the LO chain draws
       19.7 mA at ff_cold, not 11.8 mA
   * - layout-aldpole_decap-tap-distance.md
     - the decoupling field's first rows broke the latch-up rule on the distance to a
       substrate tap
   * - layout-aldpole_decap-grid-resistance.md
     - the field's first grid put 1.28 ohm before the direct gates and 2.06 ohm on the damped
       branch's collector
   * - lumped-resistance-dense-solve.md
     - the lumped-resistance solve of the field's vsslo grid (about 25,000 nodes) took 14 GB
       as a dense matrix, and a capacitor's shared drain and source gave two resistors one name
   * - droop-bench-power-up-ring.md
     - a 1 ns supply ramp through the package rang the die supply to 3.1 V in bench droop
   * - iq-rf-common-mode-level.md
     - the I/Q gain error was said to follow the input common mode; a DC level on the RF
       common mode changed neither in the ten samples at tt
   * - supply-package-blocker.md
     - with the supply pins through the package the blocker runs failed: no value at ss_hot
       in 30 minutes (all four pins), 7.95 dB at ss_cold (the LO pair alone)
   * - pad-diode-internal-node.md
     - the plain 11v0 pad diodes' 981 pohm internal resistance tripled the offstate bench's
       Newton iterations, stopped two runs on another host and read blocker_drop 0.16 dB high

5. Review of the model and the curves
=====================================

The real-number model (model/, Verilator) and its bench were read against the plan's Logic and
model section and against the transistor benches. The rows below hold the findings. Unless a
row names another run, figures are from the sign-off run named in the README (section 2).

.. list-table:: Findings of the model review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - MR1
     - The model's CMFB conductance, stamped from each output to v0, loaded the
       differential mode: 3 MHz gain -7.05 dB against 22.29 dB on the transistors at tt.
     - serious
     - Only the common mode sees it (model-cmfb-stamp.md).
     - Row model_agreement at every corner (0.11 to 0.19 dB in the sign-off run), and the
       known-answer tests of tests/test_model.py.
   * - MR2
     - The bench's LO edge measurement found a crossing of the pulse before at ss_cold and
       ss_hot (fall -1.06 ns), and the model refused the file.
     - moderate
     - Each edge's second crossing is searched from its first; the bench refuses widths and
       edges outside a quarter period (model-edge-measure.md).
     - Bench model at every corner in the sign-off run (its params.txt: rise 38 to 59 ps,
       fall 33 to 54 ps).
   * - MR3
     - The pole pair fitted to the model's response has Q 0.55 to 0.64, below the
       Butterworth 0.71 of the plan; at f0 the gain is about 4 dB down, not 3.
     - minor
     - None. No row holds Q; the -3 dB bandwidth stays inside 4 to 10 MHz with 0.9 MHz of
       margin and rejection_80mhz holds. Raising Q means more C2 against C1, which moves
       every row of the receiver.
     - model.f0_mhz and model.q printed beside model.bw_mhz at every corner.
   * - MR4
     - The model's blocker drop at 0 dBm is under 0.1 dB at every corner, against 0.27 to
       0.62 dB on the transistors, although its RF swing matches theirs (81.5 against
       84.6 mV a side at tt). The static Ron(Vgs, Vds) and amplifier tables, with
       trapezoidal gate edges, leave out what compresses the transistors.
     - moderate
     - None in the model. The row blocker_drop is judged on the transistors; the model's
       blocker sweep and 1 dB point are labelled as the model's in the datasheet.
     - model.drop0_db beside the blocker bench's drop_db at every corner.
   * - MR5
     - S11 is best about 3 MHz below the LO, not above as R4 intended: in the model -18.9 dB
       at -3 MHz and -9.8 dB at +3 MHz (tt); a transistor s11 run with the tone at -3 MHz
       gave -18.1 dB against -11.0 dB at +3 MHz (a one-off copy of the bench, run by hand).
       The port capacitance's up-converted reactance shifts the match down (seed paper,
       Section IV-E).
     - minor
     - None. The row s11 at +3 MHz holds with 1.9 dB of margin; complex I/Q feedback
       resistors (Section IV-E) would centre it and are left for a later cut.
     - Row s11 at every corner; the datasheet's S11 curve from the model.
   * - MR6
     - With C1 built from twice its units the pair's poles turn real (Q 0.35 to 0.37) and
       the fit found no complex pair, so the bench stopped instead of printing the moved
       bandwidth.
     - moderate
     - The fit reports f0 and Q of the two lowest poles, real or complex.
     - Fault c1_double, which fails spec:bandwidth at all four corners (2.29 to 3.50 MHz in
       the sign-off run).
   * - MR7
     - The schematic redraw changed the netlist's device order and with it the fixed-seed
       draws: lo_overlap_mismatch read 0.26 ps at ff_cold (sample 6).
     - serious
     - aldpole_lodrv's first-stage NMOS 2.9 um widens the gap (lo-overlap-device-order.md).
     - Rows lo_overlap_mismatch (0 ps in every sample) and lo_gap_mismatch (4.82% worst)
       in the sign-off run.
   * - MR8
     - The model bench runs a transistor gain run of the whole receiver at each corner, and
       the C1 fault reruns the bench at four corners, so the sign-off's CPU time grows.
     - moderate
     - The transistor run takes one tone and a 10 ps step; the model runs take seconds.
     - The sign-off run took 124.7 CPU-minutes in all, within the 200 CPU-minute budget
       (benches/README.md).
   * - MR9
     - The README and datasheet gave the model's iip3_oob as the receiver's; the transistor
       receiver misses +20 dBm at ss_cold with -10 dBm tones.
     - moderate
     - Both tables and Figure 5 say so.
     - None: judged on the model (pending, review_model_fidelity).


6. Review of the drawn receiver
===============================

Readers who had no part in the design read the drawn receiver of commit f28f252, ran its block
benches at the worst corners and crossings, and then reviewed the plan for making it robust.
The rows below hold the findings that the LO path's drawing, the lumped resistance and the
clock port answer. Unless a row names another run, figures are from run S4 of the README
(section 2), on the extractions of all six drawn cells.

.. list-table:: Findings on the LO path, the switch path, the benches and the cost
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - D1
     - No resistance between a driver and the switch gates reached any row: lo_edge read
       59.5 ps at ss_hot with 0 ohm and 66.7 ps with 12 ohm a phase (a metal3 route, the
       metal1 gate bars and the poly). lo0 and lo1 reached their two switches 1.9 ohm apart.
     - serious
     - Each phase's last stage is split into two halves inside aldpole_mixer, one against
       each switch, every finger fed at both ends through strapped metal1 bars. The
       extraction writes each gate net's lumped resistance (Magic's extresist of the
       unmerged cell, the fingers' poly as its distributed equivalent) into the merged
       netlist (layout/resist.tcl, measure/resistance.py, tests/test_resistance.py).
     - Row lo_edge: 55.73 ps at ss_hot with 6.33 ohm lumped on each gate net, equal on
       all eight (build/resist/aldpole_mixer/lumped.txt). Every transistor row runs on that netlist.
   * - D2
     - The non-overlap was tuned by one device's width: 4.3 ps at ff_cold, 1.75 ps with ckn
       6 ps late, an overlap with 10 ps; a 51.8% duty cycle moved the I and Q pulse widths
       to 25.5% and 23.7%.
     - serious
     - The clock port is specified (skew within +-5 ps, duty 50 +- 1%, datasheet section
       4.1). Each phase is a NAND of one latch output and one clock, so every edge follows a
       clock edge; a res_high_po in each NAND's pull-down slows the fall that becomes the
       switch gate's rise, and each edge's path holds two PMOS and two NMOS transitions
       (doc/notes/lo-gap-pmos-transitions.md).
     - Rows lo_overlap (11.46 ps at ff_cold), lo_overlap_clock_skew (6.93 ps, ff_cold, ckn
       5 ps late), lo_overlap_clock_duty (6.94 ps, ff_cold, 51%), lo_overlap_mismatch
       (9.26 ps, ff_cold sample 2), lo_gap (4.41% at ss_hot) and lo_gap_mismatch (4.84%,
       ss_cold sample 10); the design target lo_gap_target (at least 10 ps nominal at
       ff_cold) reads 11.46 ps.
   * - D6
     - mixer_ron was met only without contacts and wiring: 9.84 ohm at ss_hot on the merged
       extraction, 12.21 ohm with them, against 11 ohm; every receiver row ran on the lower
       figure.
     - serious
     - 240 um switches of 48 fingers of 5 um; each switch terminal's lumped resistance
       (contacts, diffusion and wiring, about 1.1 ohm a side) is in the merged netlist, and
       the noise and stab benches take Rsw and the port capacitance from a copy of the drawn
       mixer (doc/notes/noise-stab-switch-replica.md).
     - Row mixer_ron of signoff/aldpole_mixer.toml: 10.34 ohm at ss_hot. noise_figure
       5.51 dB at ss_hot with the drawn switch path.
   * - V1
     - The function rows took the absolute angle of I3/Q3, so a receiver with its sidebands
       swapped passed every row.
     - serious
     - measure/tone.py judges the signed phase of Q against I, which leads by 90 degrees for
       a tone above the LO (datasheet section 3).
     - tests/test_tone.py (a mirrored receiver reads 180 degrees); the planted fault
       outq_swapped (Q outputs crossed in spice/aldpole_rx.spice) fails function_tt:
       179.9 deg at tt.
   * - V2
     - Bench lo clamped the overlap at 0 and printed only the largest gap, so no figure
       showed how close a sample came to overlap.
     - moderate
     - Bench lo prints min_gap_ps, the least signed spacing between every gate of a phase
       and every gate of the next at the switch threshold.
     - The lo_overlap rows judge min_gap_ps >= 0 (figures under D2). Row lo_pulses holds
       all eight gates pulsing, so that a lost phase fails a row instead of stopping the
       bench; the planted fault gate_clock_swapped (pb1's NAND on ckp) fails lo_overlap:
       -181.7 ps at ff_cold.
   * - V3
     - measure/mode.py printed 0 periods when the forced false state never appeared, so
       lodiv_escape would pass if the .ic stopped taking effect.
     - moderate
     - A record that does not start in the forced state is refused; the divider's i, ib, q
       and qb are labelled in its layout, so the .ic reaches them in the extraction.
     - tests/test_mode.py; rows lodiv_escape (0.35 periods at ss_cold) and
       lodiv_escape_mismatch on the extracted divider.
   * - K1
     - The sign-off's CPU time depends on the host, and on a slow 2-core host CI would
       need about 150 minutes against 120.
     - serious
     - The budget is counted in gain runs at tt on the same machine, at most 36. The model
       bench's mixer and LO chain have decks of their own; the steps and settles of s11,
       blocker, startup, offstate and the model's transistor run are set at their worst
       corners against a tenth of each row's margin; those five decks use KLU, checked
       against Sparse at ss_cold and ss_hot (benches/README.md, section 1).
     - Run S4: 256.6 CPU-minutes of user time against 6.58 for one gain run at tt
       on the same machine, 39.0 gain runs; runs S5 and S6 of the same circuits: 32.6 and
       40.2. Run S7, with the work of section 7 and two more levers (the model's mixer deck
       out of the nfet's bad band, the blocker at 16 ps): 279.4 against 6.12, 45.7 gain
       runs. Run S9, with the pad diodes on the kit's ESD models: 243.7 against 5.60, 43.5 gain
       runs. Over the 36: pending (sign_off_cost).
   * - P1
     - A fixed resistance budget for the LO path contradicts lo_edge, and a slower rise than
       fall has no room because the rise sets lo_edge.
     - serious
     - No budget: lo_edge is judged with the layout's resistance, and the non-overlap comes
       from delay (the NAND's resistor and the driver's first-stage NMOS), not from edge
       rate.
     - Rows lo_edge and lo_overlap (figures under D1 and D2).
   * - P2
     - Meeting mixer_ron with contacts needs wider switches and drivers, which costs LO power.
     - serious
     - Switch, driver and final halves sized together; power is a row at tt and a printed
       figure at ff_cold, 1.98 V.
     - Row power: 55.97 mW at tt; 67.4 mW at ff_cold, 1.98 V (benches/README.md).
   * - P5
     - The new runs take most of the CPU headroom, and an R+C extraction of the LO and switch
       nets would stop finger merging.
     - serious
     - Lumped resistance a net in the merged netlist; fingers stay merged.
     - The merged mixer holds 24 device lines and 40 lumped resistors; sign-off cost under K1.

The same review raised D3 (amplifier headroom at the hot, low-supply crossings), D4 and P3 (RF
pins without protection or pad capacitance), D5 (I/Q gain error following the input common
mode), D7 (bias current range), D8 and P4 (LO supply and decoupling), M1 to M5 (the model's
IIP3, its blocker mechanism, the fitted Q, its tests, the datasheet's figures and contents),
and V4 and V5 (the tone fit's residual, bench lo's switch terminals). None of them was worked
with the drawing of the LO path. Section 7 gives what has been done on D3, D4, D5, D7, D8, P3,
P4 and V4 since; M1 to M5 and V5 are left to the review of the model and stand in
signoff/pending.


7. The receiver at the crossings, over the bias range and at its pins
=====================================================================

The rows below take the review's findings on the amplifier, the bias current, the supplies
and the RF pins. "2f3125a" names by-hand runs (``signoff sim`` with the command given) on
that commit, which holds the mended amplifier, the bias current as a bench parameter and the
RF pins' package and pad ring. "S7" is the sign-off run of the README (section 2), the
``.ci/run`` of a clean clone of commit c636501, which holds all of it and the decoupling field.

.. list-table:: Findings on the crossings, the bias range, the supplies and the pins
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - D3
     - amp_headroom -13.3 mV at ff, 85 C, 1.62 V and -72.2 mV at fs there (with MC1 below
       saturation); the PMOS pair's Vsd equals its Vsg through RF.
     - serious
     - The input pair's body and its dummies' well on vdd, MDR 80/0.5 and MC3/MC4 16/2
       (doc/notes/amp-headroom-hot-low.md; the review's 60/0.5 alone gave 31.1 mV at fs).
     - Row amp_headroom_hot_low: 104.2 mV in run S7; fs, 85 C, 1.62 V: 54.1 mV and blocker
       drop_db 0.535 dB, ff there 0.243 dB (doc/crossed_corners.md, runs of 16daf2e and
       2f3125a); cm_stability 56.2 deg at ff_cold in S7 (62.3 in S4).
   * - D4, P3
     - The RF pins had no protection or pad capacitance; the kit's analog ESD pad and 0.1 pF
       of pad gave S11 about -8.35 dB at ss_hot, 0.9 GHz.
     - serious
     - The datasheet allows 0.3 pF a side (section 4.3). Every whole-receiver bench takes
       rfp and rfn through 1 nH and 0.1 ohm and loads them with 2.5 of the kit's pad diode
       pairs and 0.1 pF (benches/pad.spice): 0.30 pF at tt, 0.33 pF at ss_hot. The noise and
       stab networks and the model's cport take that capacitance.
     - Rows s11 (-9.40 dB at ss_hot, 0.9 GHz), gain (22.02 dB at tt), blocker_drop (0.484 dB
       at ss_cold), by-hand runs of the tree of commit ad32abc (the amplifier before its
       mend), and noise_figure (5.60 dB at ss_hot, 2f3125a). Run S7, every corner: s11
       -9.64 dB (ss_hot, 0.9 GHz), gain 21.86 dB (ff_cold), blocker_drop 0.525 dB (ss_hot),
       noise_figure 5.60 dB (ss_hot). Left out: the package's 1 nH in the
       noise and stab networks and in the model, and the diodes' HBM level
       (signoff/pending, package_and_pins).
   * - D5
     - The I/Q gain error follows the input common mode, which the CMFB does not hold.
     - moderate
     - The gain bench prints both amplifiers' input and output common modes (cm_i_v, cm_q_v,
       ocm_i_v, ocm_q_v) beside the I and Q gains, in each sample. In S7 the input common
       modes differ by at most 1.03 mV, and a DC level on the RF common mode (1 kohm a pin to
       vcm, one run of the ten samples on a copy) changed neither them nor the error, so it
       is not taken (doc/notes/iq-rf-common-mode-level.md). Sensing at the amplifier inputs
       was not tried.
     - Stretch row iq_mismatch: 0.120 dB at most over the 10 samples at tt in S7 (0.125 dB
       with the DC level); signoff/pending, review_iq_common_mode.
   * - D7
     - The bias current had no range; at 2 x ibias the PMOS tail left saturation at ss_cold.
     - moderate
     - ibias is 16 to 24 uA (datasheet section 4). Every bench takes it as ibias_dc; own rows
       amp_headroom_ibias_high (24 uA, ss_cold), amp_headroom_ibias_low_hot (16 uA, ff,
       85 C, 1.62 V) and gain_ibias_low (16 uA, ss_hot).
     - Run S7: 71.4 mV, 99.2 mV and 21.36 dB. The largest supply power, 72.6 mW at 24 uA,
       ff_cold and 1.98 V (bench gain on 2f3125a), is in the datasheet.
   * - D8, P4
     - The LO chain shared the ideal vdd and vss of the amplifiers with no decoupling and no
       package; 264 pF under 2 nH rings near 219 MHz.
     - serious
     - A drawn field, aldpole_decap: 2 x 1536 nfet_01v8 fingers of 10/2 um (about 500 pF),
       half behind 2.2 ohm of res_generic_po for damping, its grid's resistance lumped into
       the extraction; 264 pF was too little for the 19.7 mA that the LO chain now draws
       (doc/notes/lo-supply-field-current.md). Bench droop runs the LO chain and the final
       halves from vddlo and vsslo through 1 nH and 0.1 ohm a pin, with a 20 ns clock stop.
     - Row lo_supply_droop: 45.0 mV at ff_cold in run S7 (17.5 mV steady, in the runs of
       bench droop that sized the field); row decap_c of signoff/aldpole_decap.toml, 500.1 pF
       at ss_hot in S7. aldpole_rx takes vddlo and vsslo and the mixer's deep n-well
       sits on the analog vdd. aldpole_rx holds the field across vddlo and vsslo. With the supply pins
       through the package the blocker runs failed (7.95 dB at ss_cold in run S11 with the
       LO pair alone, no value at ss_hot in S10 with all four), so the benches keep the
       supplies ideal (doc/notes/supply-package-blocker.md, signoff/pending lo_supply). With the well on the analog vdd, bench droop read
       46.1 mV at ff_cold by hand against 45.0 mV on the same tree before: the final halves'
       drain junctions and the LO nets' coupling to the well now return to vdd, so vddlo
       supplies their charge, 19.47 mA against 19.20 mA.
   * - V4
     - The tone fit's 0.345 us window holds 1.035 cycles of 3 MHz, so a settling residue
       would be absorbed silently.
     - moderate
     - measure.tone prints what the fit leaves on I or Q (fit_resid_pct) and that
       remainder's cubic part in time (fit_slow_resid_pct), each in percent of the 3 MHz
       tone's rms, in benches gain and blocker; known answers in tests/test_tone.py. No row
       judges them.
     - Bench blocker at ss_hot by hand on commit 214ec65's tree: 0.88% and 0.48% in the
       blocked run at 8 ps. In run S11 (stopped, supplies through the package) the blocked
       run at ss_cold left 27.6% and 24.3%, which showed that its switches had let go.

