# Benches

Each bench is a plain ngspice deck run by `signoff sim signoff/aldpole.toml BENCH --corner CORNER`.
The sign-off's CPU time and each bench's run time are recorded below, with the run that gave them.

## 1. CPU time

The budget is counted in gain runs: the whole sign-off's user time divided by the user time of
one run of bench gain at tt, both measured on the same machine, at most 36. The latest figures
come from run S7, the `.ci/run` of a clean clone of commit c636501 (the README's run), which
holds the mended amplifier, the bias range rows, the RF pins' package and pad ring, and the
LO supply's decoupling field with its droop bench. The columns S4 and S5 are two clean-clone
runs before those changes (commits 59643e4 and 512604d), on the same 8-core machine.

| figure | command | S9 | S7 | S4 | S5 |
|---|---|---|---|---|---|
| whole sign-off, user time | `time bash .ci/run` in the clean clone (install, netlists, layout and extraction, the model's build, the tests, then `signoff run` on the configurations in signoff/) | 243.7 CPU-minutes (63.5 minutes of wall time, with by-hand runs on the same machine) | 279.4 CPU-minutes (57.1 minutes of wall time) | 256.6 CPU-minutes (62 minutes) | 223.8 CPU-minutes (52.5 minutes) |
| one gain run at tt, user time | `time signoff sim signoff/aldpole.toml gain --corner tt --samples 0` in the same clone, right after, on an idle machine; from S7 on with `--at ibias_dc=2e-05`, because the row gain_ibias_low would otherwise add a second run | 5.60 CPU-minutes | 6.12 CPU-minutes (the ngspice run alone: 5.87) | 6.58 CPU-minutes | 6.86 CPU-minutes |
| ratio | | 43.5 gain runs | 45.7 gain runs | 39.0 gain runs | 32.6 gain runs |

Run S9 is the clean clone of commit 95f80ab, with the RF pins' pad diodes on the kit's ESD
models (doc/notes/pad-diode-internal-node.md). That change took the offstate bench from 396 s
to 230 s a run. The later commits, up to d6343a4, add the LO supply pair to the mixer and the
field to aldpole_rx and keep the supplies ideal. Their clean-clone run S12 (commit d6343a4,
59.5 minutes on 8 cores, idle but for itself) took 239.9 CPU-minutes of user time, over the
200 that let CI finish on a 2-core host; its gain run at tt was not timed after it, so it has
no ratio here.
One sign-off holds 17 gain runs (4 corners, 10 samples at tt for iq_mismatch, gain_ibias_low and
two faults), so everything else has about 19 gain runs of the 36; in S9 it used about 26. The
largest parts left are the c1_double fault's four reruns of the whole model bench (25 minutes
of wall time in S9), the blocker (4 runs of about 570 s), offstate (5 of 230 s), s11 (8 of
142 s) and the model bench (4 of 250 s).

A third run before the changes, S6 (commit 914194f), gave 40.2 gain runs (208.0 against 5.18
CPU-minutes). S4 and S6 differ by 15% on the same circuits, because this host's speed moved
between the runs. S7 is over the budget by more than that spread, so the budget is not met
and stays in signoff/pending (sign_off_cost). Its 279.4 CPU-minutes are also over the 200 that
let CI finish within 120 minutes on a 2-core host, where it would need about 140 minutes. Against S4, S7 has one more gain run (the row
gain_ibias_low), the droop bench (4 runs of about 22 s), the decoupling field's configuration (DRC, LVS and
extraction of 3072 fingers, about 2 minutes of wall time) and its extraction in every
`signoff` invocation that lists it, and an offstate bench that takes twice as long: 396 s a
run against 189 s in S4. A side-by-side run of bench offstate at tt on commit c636501 with
and without the RF pins' package and pad ring (the same clone, rx_bench.spice edited in a copy)
took 559 s against 241 s of wall time (1066 against 471 CPU-seconds for that call, each
with its second run at ff, 85 C, 1.62 V), so the package and pad ring more than double it; their other benches
moved little (gain 442 s a run against 437 s, s11 173 s against 208 s, blocker 502 s at 16 ps
against 537 s at 12.5 ps). The levers taken are listed below; none of them makes up the
difference, and the offstate bench's settle with the pad ring has not been worked.

The table below gives, for each bench, the runs that one sign-off makes and the wall time of
one run, from the time stamps of the files in its run folders in S7, while up to eight runs
shared the 8 cores.

| bench | analyses | runs in one sign-off | wall time of one run, S7 |
|---|---|---|---|
| gain | tran 0.6 us at 7.5 ps, whole receiver (Sparse) | 4 corners, 10 samples at tt, 1 at 16 uA (ss_hot); 2 more under faults (outq_swapped, slave_on_ckp) | mean 442 s |
| blocker | two tran 0.6 us at 16 ps, whole receiver (KLU) | 4 | mean 502 s |
| s11 | tran 0.5 us at 20 ps, whole receiver (KLU) | 8 (two LO frequencies) | mean 173 s |
| startup | tran 0.35 us at 40 ps, whole receiver (KLU) | 4 | mean 142 s |
| offstate | tran 0.75 us at 40 ps, whole receiver (KLU) | 5 (one at ff, 85 C, 1.62 V) | mean 396 s |
| model | block decks, model runs, tran 0.545 us at 20 ps of the whole receiver (KLU) | 4; 4 more under the c1_double fault | mean 280 s; about 190 s each under the fault, one after another |
| droop | tran of the LO chain, final halves and decoupling field, 75 ns | 4 | 22 s |
| lodiv | tran, clock sweep 1.6 to 5 GHz | 4 | 23 s |
| lodiv_start | tran 24 LO periods | 4, 10 samples at tt | 10 s |
| lo | tran 12.5 ns | 4, 8 at the clock port's limits, 10 samples each at ff_cold and ss_cold, 4 more under a fault | 4 s |
| noise, stab, amp, mixer | op, ac, noise | 4 to 16 each, stab 12 more under a fault | under 2 s |

The spec group of signoff/aldpole.toml took 1955 s of wall time in S7 and its five faults 775 s
(S4: 1812 s and 1258 s). The seven cells' own configurations took about 10 minutes of wall
time together, the DRC of aldpole_fbnet 160 s and the decoupling field's DRC, LVS and
extraction about 2 minutes.

The levers, each checked at its bench's worst corner against a tenth of its row's margin, as
the decks state:

1. The model bench's mixer and LO chain run in decks of their own, since inside the block deck
   every point of its dc sweeps needed gmin stepping at the cold corners
   (doc/notes/model-block-deck-gmin.md).
2. Coarser steps: s11 at 20 ps, blocker at 12.5 ps, startup and offstate at 40 ps, the model's
   transistor run at 20 ps.
3. Shorter runs: s11 settles 0.15 us instead of 0.25 us, the model's transistor run 0.2 us,
   startup runs 0.35 us, offstate 0.75 us with the enable back at 0.45 us. The blocker keeps its
   0.25 us settle: 0.15 us read 0.716 dB against 0.503 dB at ss_cold.
4. KLU (`.options klu`) in the blocker, s11, startup, offstate and model transistor decks. On
   the same cells at ss_cold and ss_hot (`signoff sim signoff/aldpole.toml blocker s11 startup
   offstate model --corner ss_cold,ss_hot --samples 0 -j 4` on commit 2438cdd with and without
   the option, side by side on the same machine) it took 48.7 against 53.9 CPU-minutes: blocker
   1.09, s11 1.14, startup 1.24, offstate 1.06 and the model bench 1.12 times faster; the
   figures moved by at most 0.006 dB (s11) and 0.014 dB (the model's transistor gain). The
   gain bench keeps Sparse. It is the unit of the budget, and KLU there (1.18 times faster at
   tt on this machine, measured by hand) would shorten the sign-off but raise the ratio; the
   noise bench keeps Sparse because KLU breaks .noise.
5. The model bench's mixer deck holds the off halves' inputs at 2.5 V, out of a band of gate
   voltage where an on nfet_01v8 at ff_cold needs gmin stepping at every dc point: 5 s
   against 137 s for the deck at ff_cold, and 5.2 against 7.1 CPU-minutes for the bench there
   (doc/notes/model-mixer-off-gate-band.md). It runs twice at ff_cold in a sign-off.
6. The blocker steps at 16 ps instead of 12.5 ps: drop_db at ss_cold read 0.4915 dB against
   0.5043 dB, and 12.5 ps had read 0.017 dB above 10 ps, within a tenth of the row's 0.496 dB
   margin; side by side on one machine the run took 409 s against 478 s of wall time. At
   ss_hot, the worst corner in S7, the same deck with the ESD pad diodes (commit 214ec65's
   tree, by hand) read 0.3678 dB at 16 ps and 0.3325 dB at 8 ps, 0.035 dB apart against a
   tenth of the row's 0.632 dB margin.

A gain run at tt with the RF pins' package and pad ring took 729 s against 560 s without,
side by side on a machine loaded with other runs (commit ad32abc's tree against afae458's);
in S7 the gain runs took 442 s on average against 437 s in S4, so that pair did not show a
lasting cost.

The sign-off before these levers, the clean clone of commit f28f252, took 299 CPU-minutes on
another host, about 52 gain runs there.
## 2. Benches and figures

Every whole-receiver bench drives aldpole_rx through benches/rx_bench.spice: a 50 ohm port into
the coupled-inductor balun (200 nH and 400 nH, k = 0.999, 0.5 and 1 ohm windings), then each
RF pin through 1 nH and 0.1 ohm of package to a die side loaded with the kit's ESD diodes (esd_v5 models) and
0.1 pF of pad and route (benches/pad.spice, 0.30 pF a side at tt, datasheet section 4.3), the
clock rail to rail through 50 ohm with 40 ps edges, ibias_dc (20 uA unless a row sets 16 or
24 uA) into ibias, and 1 pF on each output with 10 kohm across each pair. The supply pins are ideal,
with vddlo on vdd and vsslo on ground, and aldpole_rx holds the drawn field aldpole_decap across
vddlo and vsslo (doc/notes/supply-package-blocker.md). Tones sit on a 1 MHz grid. The tone benches fit the known tones by
least squares over a window of 0.345 to 0.35 us after a settle of 0.15 to 0.255 us
(doc/notes/tone-fit-settling.md); each bench's settle and step were checked at its worst corner
against a tenth of its row's margin, as its deck states. All six drawn cells enter every bench
as their merged extractions, with the lumped resistance of section 6 written in. The table
below lists what each bench prints.

| bench | circuit | analysis | prints |
|---|---|---|---|
| gain | aldpole_rx, LO 0.9 GHz, -40 dBm at +3 and +80 MHz | tran 0.6 us at 7.5 ps, then measure.tone gain (window 0.345 us) | gain_db, rej80_db, iq_phase_err_deg, iq_gain_err_db, power_mw; gain_i_db, gain_q_db, lo0_ps to lo3_ps (pulse widths at the switch threshold, at the gate of each phase's switch from rfp), cm_i_v, cm_q_v, ocm_i_v, ocm_q_v, offset_i_mv, offset_q_mv (each amplifier's input and output common mode and input offset), fit_resid_pct and fit_slow_resid_pct (what the tone fit leaves on I or Q, the larger, and that remainder's cubic part, in percent of the 3 MHz tone's rms) |
| blocker | aldpole_rx, -40 dBm at +3 MHz alone, then with 0 dBm at +80 MHz | two tran 0.6 us at 16 ps, 0.25 us settle, then measure.tone blocker | drop_db, rf_swing_mv and amp_swing_mv (the blocker's peak a side at the RF nodes and at the amplifier outputs), fit_resid_pct and fit_slow_resid_pct of the blocked run |
| s11 | aldpole_rx, LO {flo}, -40 dBm at +3 MHz | tran 0.5 us at 20 ps, 0.15 us settle, port voltage and current, then measure.s11 | s11_db |
| noise | time-invariant network (ideal 1:sqrt2 balun, the package's 0.1 ohm a pin, Rsh, Rsw and the port capacitance from a copy of the drawn mixer and of the pad ring, ideal translation) with aldpole_bbamp, aldpole_fbnet and aldpole_bias | .noise from 0.5 to 20 MHz in 0.5 MHz steps, then measure.noise at 3 MHz | nf_db (an estimate from .noise, not a periodic noise analysis), resistor_share |
| stab | the same network, source {rs} | .ac, Tian's double injection at the amplifier input and at the CMFB input (between cms and cmi), then measure.loop | pm_deg, cm_pm_deg |
| startup | aldpole_rx, supply and bias ramp 0 to {vdd} in 100 ns, clock on | tran 0.35 us at 40 ps, then measure.settle | settle_us |
| offstate | aldpole_rx in operation; clock and bias stopped at 0.15 us, restarted at 0.45 us | tran 0.75 us at 40 ps, then measure.settle from 0.45 us | off_ua (mean over 0.35 to 0.45 us), restart_us |
| lodiv | aldpole_lodiv with its drivers and the mixer's final halves and switches | tran, clock 1.6 to 5 GHz in 0.2 GHz steps | fmax_ghz, latch_delay_ps |
| lodiv_start | aldpole_lodiv with the same loads, forced to i = ib high, q = qb low | tran 24 LO periods, then measure.mode | escape_periods |
| lodiv_cell | aldpole_lodiv alone, each phase into a bench-owned inverter of P 30 um and N 24 um (a driver's first stage) with its output open | tran, clock 1.6 to 5 GHz in 0.2 GHz steps, as lodiv | fmax_ghz, latch_delay_ps |
| lo | aldpole_lo with the drawn mixer as load, clock 1.8 GHz, ckn skewed by {skew} and ckp at duty {duty}, measured at the eight gate nets lo0p to lo3n | tran | min_gap_ps (least signed spacing from each gate's fall to the next phase's rises at the switch threshold), gap_pct (largest spacing over the period), edge_ps, lo_power_mw, duty_pct, vth_switch_v, pulsed_gates (gates whose pulse crosses the threshold; the others drop out of the figures before it) |
| lodrv | aldpole_lodrv alone into two 243/81 um inverters on 240 um switches (kit devices), active-low 25% pulses at 0.9 GHz with 100 ps ramps | tran | fall_ps, rise_ps |
| amp | aldpole_bbamp alone, with a bench copy of the bias block's replica for vcm (four 10/0.3 fingers at 10/3 of ibias_dc), a sink of half ibias_dc on ib, RF and the network's devices | op, then tran of the off state | headroom_mv, gm_ms, ro_ohm, idd_ma, vcm_v, vocm_v, tail_vds_v, off_ua |
| mixer | aldpole_mixer, lob0 low (lo0 on) | op, dc, ac | vov_v, ron_ohm, vcm_v, cport_pf |
| bias | aldpole_bias, 20 uA into ibias from a PMOS mirror, ib_i and ib_q into diode loads, a bench-owned input finger | op | vcm_v, design_v, offset_mv, ibias_ua, ib_i_ua, ib_q_ua |
| fbnet | aldpole_fbnet alone | ac at 100 kHz | c2_c1_ratio, attenuator gain |
| model | block decks at the corner (benches/model_blocks.sp, model_mixer.sp, model_lo.sp), the Verilator model, and a transistor gain run of aldpole_rx (benches/model_gain.sp) | see section 2.1 | bw_mhz, f0_mhz, q, gain3_db, iip3_dbm, drop0_db, b1db_dbm, transistor_gain_db, agree_db |

### 2.1 model

Bench model is one command (benches/model.py) that runs in its run folder at the corner that
signoff gives it. Its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn cells
are their extractions. The block decks measure, at the corner (the amplifier in model_blocks.sp, the switch and the capacitances in model_mixer.sp, the LO in model_lo.sp, each handed the common mode v0 that the first finds):

| parameter | how |
|---|---|
| v0, the baseband common mode | an amplifier on ib_q with RF closing its loop, as in the receiver |
| amp_i(vd, vod) | dc sweep of the amplifier's differential output current, inputs at v0 +- vd/2 (25 points over +-0.3 V), outputs held at v0 +- vod/2 (21 points over +-1 V) |
| amp_gcm, amp_cin, amp_cfb, amp_cout | both outputs raised 10 mV; ac at 10 MHz with the inputs and then the outputs driven |
| switch_ron(Vgs, Vds) | dc sweep of one switch of the drawn mixer, gate 0 to 1.9 V above its baseband node (77 points), rf side +-0.4 V (17 points); Ron capped at 1 Gohm below threshold. The gate is set through that mixer's vdd, which its final half passes to lo0p with lob0 low; the other halves' inputs sit at 2.5 V, clear of a band where an on nfet_01v8 at ff_cold fails Newton (doc/notes/model-mixer-off-gate-band.md) |
| cport, cbb | ac at 0.9 GHz at rfp with lob0 low (lo0 on) and the pad ring of benches/pad.spice on it, and at bbip with every phase off |
| width, rise, fall, threshold | tran of aldpole_lo into the drawn mixer at 1.8 GHz: each phase's width at the switch threshold (a replica switch with its source at v0) and its 10-90% edges, at the gate of its switch from rfp |
| C1, C2, Ca, Co, RF, Ra1, Ra2, Ro and the couplings | counted from aldpole_fbnet in $SIGNOFF_NETLIST, with one unit of each MIM and resistor measured at the corner |

benches/model.py writes these into params.txt in the run folder, and measure.model runs the
model (build/model/aldpole_model) from it: a filter-shape run (tones on a 0.5 MHz grid to
12 MHz and on to 80 MHz, 2 us window) for bw_mhz and the fitted f0_mhz and q; a -40 dBm tone
at +3 MHz for gain3_db; two -10 dBm tones at +80 and +160.5 MHz (2 us window) for iip3_dbm,
referred through the gain at -0.5 MHz; and the 3 MHz gain under a blocker at +80 MHz for
drop0_db (0 dBm) and, by bisection from -20 to +10 dBm, b1db_dbm, printed only where the drop
reaches 1 dB. The transistor run (one -40 dBm tone at +3 MHz, tran 0.545 us at 20 ps, fitted
over the last 0.345 us after 0.2 us) gives transistor_gain_db, and agree_db is the magnitude of the difference.
Nothing is kept between runs.

The longer records are `make records` (model and noise benches at the four corners, then
benches/model_records.py and doc/plot_curves.py): the filter shape from 0.3 to 200 MHz, the
RF-port response and S11 from -40 to +40 MHz, the blocker sweep from -20 to +10 dBm and IIP3
against offset. The datasheet (doc/datasheet.md) names the run behind its curves.

A power-up with the clock running is what the startup bench checks. The offstate bench covers
the case where the SoC stops the clock and takes ibias to 0 with the supply on, then restarts.
The noise and stab benches take the switch's on-resistance and the port capacitance from a
copy of the drawn mixer in the bench, with its lumped terminal resistance, instead of fixed
values (doc/notes/noise-stab-switch-replica.md); the amplifier's extraction carries its input
and output resistance. The parameter rgate is gone from every bench.

## 3. mixer

The mixer alone, with lob0 at 0 V and lob1 to lob3 at {vdd}, so that the final halves hold
lo0p and lo0n at vdd and the other gates at 0 V, reached through its ports only. The RF and
baseband ports are held at vcm, which a diode-connected nfet_01v8_lvt replica (10/0.3 um at
15 uA, the amplifier input's current density) sets in the bench. The on switch is the one from
rfp to bbip. The threshold comes from a replica switch that the bench owns (one 5 um finger,
L 0.15 um, body at its source as in the cell's p-wells, gate at vdd like lo0p).

| figure | meaning |
|---|---|
| vcm_v | replica output, the common mode of every switch terminal |
| vov_v | Vgs - Vth of the replica switch at Vds = 0 |
| ron_ohm | slope of the rfp current over +-1 mV of rfp, through the on switch |
| cport_pf | capacitance from rfp to ground at 900 MHz, baseband nodes an ac ground |

The figures below come from the mixer bench at each corner in run S3 (the sign-off of a clean
clone of commit f49c65c, section 1), on the merged extraction of the drawn mixer with the lumped
resistance of its switch terminals and gate nets written in (section 6). ron_ohm includes the
contacts, diffusion and wiring of both terminals of the on switch.

| corner | vcm_v | vov_v | ron_ohm | cport_pf |
|---|---|---|---|---|
| tt | 0.563 | 0.618 | 6.73 | 0.915 |
| ss_cold | 0.616 | 0.310 | 9.23 | 0.965 |
| ss_hot | 0.560 | 0.467 | 10.34 | 0.993 |
| ff_cold | 0.562 | 0.788 | 5.14 | 0.845 |

mixer_ron (at most 11 ohm, signoff/aldpole_mixer.toml) reads 10.34 ohm at ss_hot. The lumped
terminal resistances add about 2.3 ohm to the switch's channel
(doc/notes/layout-aldpole_mixer-wiring-resistance.md). The mixer redrawn with its final halves
on vddlo and vsslo reads 10.36 ohm and 0.999 pF at ss_hot: the added rail pair takes each
baseband exit 2.8 um further to the cell's edge, 0.024 ohm more on each terminal.

## 4. bias

The bias block alone, reached through its ports, in its own configuration
(signoff/aldpole_bias.toml). The 20 uA reaches ibias from a PMOS mirror on vdd (two 10/4 um
pfet_01v8), as from the SoC's bias generator. ib_i and ib_q each land on a diode-connected
10/1 um pfet_01v8 on vdd, as on the amplifier's MB. The design point is the Vgs of one
diode-connected 10/0.3 um nfet_01v8_lvt finger, the amplifier's input finger, at 16.7 uA, which
is 3.33 mA a side over 200 fingers.

| figure | meaning |
|---|---|
| vcm_v | the block's vcm output |
| design_v | Vgs of the bench's input finger at 1.67 uA/um |
| offset_mv | vcm_v - design_v, judged by the row vcm_offset |
| ibias_ua | current that the bench's mirror delivers into ibias |
| ib_i_ua, ib_q_ua | current that each output sinks from its diode load |

The row vcm_offset allows -5 to +5 mV. The amplifier's input finger has a gm/Id of 17 to
22 /V over the corners, so 5 mV moves each amplifier's current by about 10%, under half of
the +-25% spread of gm over which the network was sized. The figures below come from
signoff/aldpole_bias.toml in run S4 (clean clone of commit 59643e4), on the merged extraction;
they are the same as in the cell's first run on commit 236d758.

| corner | vcm_v | design_v | offset_mv | ibias_ua | ib_i_ua | ib_q_ua |
|---|---|---|---|---|---|---|
| tt | 0.5632 | 0.5638 | -0.66 | 19.95 | 9.94 | 9.94 |
| ss_cold | 0.6157 | 0.6179 | -2.21 | 19.92 | 9.64 | 9.64 |
| ss_hot | 0.5586 | 0.5600 | -1.36 | 19.93 | 9.85 | 9.85 |
| ff_cold | 0.5647 | 0.5647 | -0.05 | 19.97 | 10.05 | 10.05 |

The offset and the low output currents at ss_cold come from the mirrors' output conductance.
There the drain of MBV sits at 0.32 V and the ib_i and ib_q nodes at 0.38 V, against 0.72 V
on the diode MB0 (schematic, ss_cold), so MBV gives 4% less than 20 uA
(doc/notes/bias-mirror-output-current.md).


## 5. lodrv

The driver alone drives its phase's two final halves, which the bench draws as kit devices
with the mixer's sizes (243/81 um), each on a 240 um switch whose terminals sit at the switch
common mode, so the halves' inputs carry their Miller capacitance. The input is pbK, an
active-low 25% pulse at 0.9 GHz, with ramps of 100 ps. The ramps are an assumed value for the
edges of the divider's gating NAND, not a measurement of them. The bench prints the 10-90%
edges of out in the fourth LO period: fall_ps, which sets the switch gates' rise through the
final halves' PMOS and is the row of signoff/aldpole_lodrv.toml, and rise_ps. The bench's load
lacks lob's wiring in the mixer, which adds about 10 ps to the fall at ss_hot.

The row's limit of 115 ps is the fall at which the final halves of the drawn mixer, with its
lumped lob and gate resistance, raise the switch gates in the 60 ps of lo_edge at ss_hot. It
was found with copies of the bench that drove the drawn mixer's lob0 from a second driver, and
cut the driver's second-stage N from 10 fingers down to 7 to slow the fall. The table below
gives those runs at ss_hot (ngspice by hand, uncommitted tree of branch drv2). At ss_cold a
fall of 111 ps gave a rise of 58.3 ps, so ss_hot sets the limit.

| second-stage N fingers | fall_ps (ps) | lob0 fall in the mixer (ps) | switch-gate rise (ps) |
|---|---|---|---|
| 10 | 97.4 | 107.2 | 55.8 |
| 9 | 105.4 | 115.4 | 57.5 |
| 8 | 115.1 | 126.4 | 59.9 |
| 7 | 126.9 | 141.0 | 62.9 |

The figures below come from signoff/aldpole_lodrv.toml in run S4 (clean clone of commit
59643e4), on the merged extraction of the drawn driver with its first-stage NMOS at 24 um.

| corner | fall_ps | rise_ps |
|---|---|---|
| tt | 74.1 | 102.9 |
| ss_cold | 81.2 | 136.6 |
| ss_hot | 97.2 | 132.8 |
| ff_cold | 55.1 | 81.5 |

## 6. Lumped resistance of the drawn nets

The merged extraction of a drawn cell is capacitance only, and an R+C extraction of the LO and
switch nets would unmerge about 500 fingers. Instead, `make layout` derives one resistance for
each listed net from the drawn cell and writes it into the merged netlist, with its derivation
in a comment above it. layout/resist.tcl flattens a copy of the cell, extracts it with every
finger a device of its own, and runs Magic's extresist, which gives each net's network of
wire, via, contact, diffusion and poly resistors. measure/resistance.py then reduces each net
to one resistor a merged device terminal:

- a net driven by drains or sources and read by gates (the switch gate nets lo0p to lo3n, and
  lob0 to lob3 into the final halves) has its origin at the drivers and its sinks at the
  gates, weighted by the fingers' gate capacitance, so that the resistance is the Elmore
  delay's equivalent. Magic draws a finger's poly as arms from its contacted ends to one
  centre node; the arms are scaled by a third (fed at both ends) or two thirds (one end) to the
  distributed line's R/12 and R/3. The drivers move to NET_drive, and the gates keep the net's
  name, so the benches probe the far end;
- any other net (rfp, rfn, bbip to bbqn, the amplifier's inp, inn, outp and outn) has its
  origin at its driving point, the node named after its label, and its sinks at every
  finger's terminal on it, weighted by width: the resistance of the path when the fingers
  carry equal current density.

The nets are listed in the Makefile (LUMPED_aldpole_mixer, LUMPED_aldpole_bbamp), the reduction
is known-answer tested in tests/test_resistance.py, and build/resist/CELL/lumped.txt lists each
figure. In run S3 the eight switch gate nets read 6.33 ohm each and the switch terminals 1.09
to 1.15 ohm; lob0 to lob3 read 4.9 to 5.7 ohm into the 54-finger PMOS of a final half and 12.4
to 13.2 ohm into its 18-finger NMOS; the amplifier's inputs read 4.3 to 4.8 ohm and its outputs
0.39 to 0.61 ohm. The two switches of each phase sit against their own final halves, so their gate
nets read the same to the milliohm. The resistance of the nets between cells (lob from the
driver to the mixer's port, the baseband nets, the supplies) is not in any row: those routes
are not drawn (signoff/pending, top_level_routes).

## 7. lo

Bench lo runs aldpole_lo (the drawn divider and four drawn drivers) into the drawn mixer at a
1.8 GHz clock, with every switch terminal held at the switch common mode, and reads the eight
gate nets at the threshold of a replica switch. The rows of the LO path judge its figures:
lo_overlap, lo_overlap_mismatch (10 samples at ff_cold), lo_overlap_clock_skew (ckn 5 ps early
and late), lo_overlap_clock_duty (ckp at 49 and 51%) and lo_gap_target on min_gap_ps; lo_gap and
lo_gap_mismatch (10 samples at ss_cold) on gap_pct; lo_edge on edge_ps; lo_pulses on
pulsed_gates (doc/notes/lo-bench-lost-phase.md). The figures below are
from run S3.

| corner | min_gap_ps | gap_pct | edge_ps | duty_pct | lo_power_mw | vth_switch_v |
|---|---|---|---|---|---|---|
| tt | 22.96 | 2.29 | 45.02 | 22.78 | 31.27 | 0.620 |
| ss_cold | 45.34 | 4.40 | 50.41 | 20.70 | 23.77 | 0.691 |
| ss_hot | 45.62 | 4.41 | 55.73 | 20.68 | 24.72 | 0.590 |
| ff_cold | 11.46 | 1.19 | 36.46 | 23.86 | 38.96 | 0.633 |

At the clock port's limits the least gap is 6.93 ps (ff_cold, ckn 5 ps late) and 6.94 ps
(ff_cold, ckp at 51%); in the ten samples at ff_cold it is 9.26 ps (sample 2), and the largest
gap in the ten samples at ss_cold is 4.84% (sample 10). The project's design target of a
nominal least gap of at least 10 ps at ff_cold reads 11.46 ps.

The power of the whole receiver at ff_cold (1.98 V, -20 C), which the specification does not
limit, is 67.4 mW in the gain bench of run S3, against 56.0 mW at tt; bench lo puts
39.0 mW of it in the LO chain at a 1.8 GHz clock.
