# aldpole

aldpole is a SAW-less mixer-first receiver front end for a sub-GHz IoT radio on SKY130
(sky130A, 1.8 V devices). A double-balanced 4-path NMOS passive mixer feeds two fully
differential complementary-input baseband amplifiers. Around each amplifier a Miller
capacitor C1 and a capacitor C2, driven through a cross-wired attenuator of gain 0.5, make a
Butterworth complex pole pair, and the passive mixer translates that pair to the RF port as
a steep band-pass (capacitive positive feedback, after "Enhanced-Selectivity High-Linearity
Low-Noise Mixer-First Receiver with Complex Pole Pair due to Capacitive Positive Feedback",
Sections II to IV). The receiver takes a 2xLO clock of 0.8 to 1.8 GHz and a 20 uA bias
current, runs from 1.62 to 1.98 V over -20 to 85 C, and gives differential I and Q baseband
outputs. It has no enable: stopping the clock and the bias current turns it off.

## 1. Block diagram

```
  50 ohm port -> balun 1:sqrt2 (bench)              ckp/ckn (2 fLO, 0.8-1.8 GHz)
                  |  rfp/rfn                                |
                  v                                 +-------v--------+
          +---------------+  lo0..lo3 (25%)  +-----+ | aldpole_lodiv  |
          | aldpole_mixer |<-----------------| 4 x |<| 2 latches, NOR |
          | 8 NMOS lvt    |                  |lodrv| | gating         |
          +--+---------+--+                  +-----+ +----------------+
      bbip/bbin     bbqp/bbqn
             v         v            ibias (20 uA)
   +------------------------+       |
   | aldpole_bbamp (x2)     |<--+---v----------+
   | + aldpole_fbnet (x2)   |   | aldpole_bias | ib_i, ib_q, vcm
   +-----------+------------+   +--------------+
     outip/outin, outqp/outqn
```

## 2. Results

The table below gives, for every row of the specification and the project's own rows, the
worst figure over the corners tt, ss_cold, ss_hot and ff_cold, and its margin to the limit.
Every figure comes from one whole `make check` in the `.ci/run` of a clean clone of commit
ae727e4 (2026-12-20, 27 minutes on 8 cores). "Extracted" means that the three drawn cells
(mixer, amplifier, network) are simulated as their merged-finger extractions; the LO chain and
the bias are schematics with estimated wire loads in every row. Rows that are not met, or not
built, stand in signoff/pending with their reasons.

| row | limit | figure | corner | from | margin | status |
|---|---|---|---|---|---|---|
| gain | >= 14 dB | 21.68 dB | ff_cold | extracted | 7.68 dB | met |
| rejection_80mhz | >= 30 dB | 34.82 dB | ff_cold | extracted | 4.82 dB | met |
| blocker_drop | <= 1.0 dB | 0.613 dB | ss_cold | extracted | 0.387 dB | met; the project's target of 0.6 dB on the schematic is missed (pending, three attempts) |
| s11 (0.4 and 0.9 GHz) | <= -8 dB | -9.86 dB | ss_hot, 0.9 GHz | extracted | 1.86 dB | met |
| noise_figure | <= 7 dB | 5.30 dB | ss_hot | extracted amplifier and network in the time-invariant network, estimate from .noise | 1.70 dB | met |
| bandwidth | 4 to 10 MHz | not measured | | model not built | | pending |
| power | <= 60 mW | 43.1 mW | tt | extracted | 16.9 mW | met |
| function_tt | <= 3 deg | 0.002 deg | tt | extracted | 3.0 deg | met |
| function | <= 3 deg | 0.037 deg | ss_cold | extracted | 2.96 deg | met |
| stability (rs 25, 50, 100 ohm) | >= 45 deg | 108.8 deg | ss_cold, rs 100 | extracted amplifier and network in the time-invariant network | 63.8 deg | met |
| cm_stability | >= 45 deg | 62.9 deg | ff_cold | extracted | 17.9 deg | met |
| startup | <= 2 us | 0.097 us | ss_cold | extracted | 1.90 us | met |
| model_agreement | <= 1 dB | not measured | | model not built | | pending |
| iip3_oob (stretch) | >= +20 dBm | not measured | | model not built | | pending |
| iq_mismatch (stretch, 10 samples at tt) | <= 0.3 dB | 0.361 dB | tt, sample 7 (the other nine 0.04 to 0.29 dB) | extracted | -0.061 dB | missed, pending |
| divider_fmax (own) | >= 2.3 GHz | 2.4 GHz | ss_cold | schematic | 0.1 GHz | met |
| lo_overlap (own) | <= 0 ps | 0 ps | every corner | schematic, drawn mixer as load | | met |
| lo_overlap_mismatch (own, 10 samples at ff_cold) | <= 0 ps | 0 ps | every sample | schematic, drawn mixer as load | | met; the nominal gap at ff_cold is 0.25% of the period (2.8 ps) |
| lo_gap (own) | <= 5 % | 4.13 % | ss_cold | schematic, drawn mixer as load | 0.87 % | met |
| lo_gap_mismatch (own, 10 samples at ss_cold) | <= 5 % | 4.62 % | ss_cold, sample 8 | schematic, drawn mixer as load | 0.38 % | met |
| lo_edge (own) | <= 60 ps | 59.4 ps | ss_hot | schematic, drawn mixer as load | 0.6 ps | met; 61.4 ps with the gate resistance estimated (pending) |
| lodiv_escape (own) | <= 10 periods | 0.35 periods | ss_cold | schematic | 9.65 | met |
| lodiv_escape_mismatch (own, 10 samples at tt) | <= 10 periods | 0.22 periods | tt, sample 5 | schematic | 9.78 | met |
| switch_vov (own) | >= 0.3 V | 0.334 V | ss_cold | extracted | 0.034 V | met |
| amp_headroom (own) | >= 50 mV | 160.3 mV | ss_cold | extracted | 110 mV | met |
| amp_headroom_hot_low (own, ff, 85 C, 1.62 V) | >= 50 mV | -13.3 mV | ff, 85 C, 1.62 V | extracted | -63.3 mV | missed, pending |
| off_current (own) | <= 100 uA | 2.03 uA | ss_hot | extracted | 98 uA | met |
| off_current_hot_low (own, ff, 85 C, 1.62 V) | <= 100 uA | 16.7 uA | ff, 85 C, 1.62 V | extracted | 83 uA | met |
| restart (own) | <= 2 us | 0.127 us | ss_cold | extracted | 1.87 us | met |

The drawn cells' own configurations, run in the same `make check`, give the figures below.

| configuration | DRC | LVS | area | row | figure, worst corner |
|---|---|---|---|---|---|
| signoff/aldpole_mixer.toml | clean | matched | 2828 um2 | mixer_ron <= 11 ohm | 9.84 ohm, ss_hot |
| signoff/aldpole_bbamp.toml | clean | matched | 20364 um2 | amp_headroom >= 50 mV | 160.3 mV, ss_cold |
| signoff/aldpole_fbnet.toml | clean | matched | 272540 um2 | c2_c1_ratio 1.44 to 1.50 | 1.4743 to 1.4757 (ss_cold, ff_cold) |

The same run planted all three faults of the parts that exist, and caught each: with the slave
latch clocked by ckp, function_tt read 26.4 deg at tt; with Ra1 shorted in the schematic and the
drawn network, stability read -1.9 deg at ss_cold with rs = 100 ohm; with one C2 unit left
unconnected in the drawn network, lvs failed. Each run leaves the figure of every corner in
build/signoff/NAME/spec/values.csv; benches/README.md describes each bench and what it prints,
and gives the sign-off's CPU time. The crossed corners of the specification's ranges are in
doc/crossed_corners.md. Two estimates stand beside the rows, because the extraction is
capacitance only: with the switch gates' poly resistance, lo_edge reads 61.4 ps at ss_hot
(doc/notes/lo-edge-gate-resistance.md); with 1.3 ohm of gate resistance at each amplifier
input, noise_figure reads 5.37 dB at ss_hot against 5.29 dB without it (a run of commit
e25e67f).

## 3. Getting started

The project needs ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy
and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason.

Run the whole receiver at the typical corner (netlists, the drawn cells and their extraction,
then one run of the gain bench):

    make bench BENCH=gain CORNER=tt

Pass the tests (netlists, layout, the measurement tests, then `signoff run` on every
configuration in signoff/):

    make check

`.ci/run` installs what it uses and calls `make check`. Any bench runs alone at any corner with
`make bench BENCH=NAME CORNER=CORNER` (corners tt, ss_cold, ss_hot, ff_cold); it runs one
simulation, and `SAMPLES=10` adds a row's mismatch samples. The crossed corners of
doc/crossed_corners.md run by hand with `signoff sim benches/crossed.toml BENCH --corner NAME`.

## 4. Cells

Leaf cells are xschem schematics in design/; the levels above are hand-written SPICE in spice/.
The table below lists every cell with its ports in netlist order.

| cell | ports | contents |
|---|---|---|
| aldpole_lodiv | vdd vss ckp ckn lo0 lo1 lo2 lo3 | two static latches (master on ckp, slave on ckn), NOR gating to four 25% phases |
| aldpole_lodrv | vdd vss in out | four tapered inverters, drives two switch gates |
| aldpole_mixer | rfp rfn lo0 lo1 lo2 lo3 bbip bbin bbqp bbqn vdd vss | eight nfet_01v8_lvt switches, 200/0.15 um each, in four isolated p-wells tied to the baseband nodes (deep n-well on vdd); drawn |
| aldpole_bbamp | vdd vss inp inn outp outn vcm ib cms cmi | complementary lvt inputs, NMOS sources at vss, one PMOS tail set by a resistive-sense CMFB; cms (sense) and cmi (error amplifier input) are joined one level up; drawn |
| aldpole_fbnet | inp inn outp outn yp yn vss | C1, C2, Ca, Co (cap_mim_m3_1 units of 29.2 um), RF, Ra1, Ra2, Ro (res_high_po); drawn |
| aldpole_bias | vdd vss ibias ib_i ib_q vcm | mirrors from 20 uA, vcm from a replica of the NMOS input device |
| aldpole_lo | vdd vss ckp ckn lo0 lo1 lo2 lo3 | lodiv and four lodrv |
| aldpole_bb | vdd vss inp inn yp yn vcm ib | bbamp and fbnet |
| aldpole_rx | vdd vss rfp rfn ckp ckn ibias outip outin outqp outqn | the whole receiver |

## 5. Layout

Three cells are drawn by short Magic Tcl scripts in layout/ that call the kit's device
procedures: aldpole_mixer, aldpole_bbamp and aldpole_fbnet. `make layout` writes
build/layout/CELL.gds and a merged-finger, capacitance-only extraction build/merged/CELL.spice
(layout/extract.tcl), which every transistor row simulates in place of the schematic. Each
drawn cell has its own configuration of kind analog (signoff/CELL.toml) with DRC, LVS and one
row on that cell alone. The LO chain and the bias stay schematic. The plots in doc/plots/ are
made from the GDS by doc/plot_layout.py.

| cell | area | matching | row of its own configuration |
|---|---|---|---|
| aldpole_mixer | 2828 um2 | eight switches in one orientation, I and Q mirrored about the rf spine, equal route lengths; gates contacted at both ends | mixer_ron <= 11 ohm |
| aldpole_bbamp | 20264 um2 | input pairs in ABBA rows of 10 um fingers with dummies; sense resistors as equal units with dummies | amp_headroom >= 50 mV |
| aldpole_fbnet | 272540 um2 | 170 equal MIM units in one common-centroid array with a ring of 58 dummies; resistor strips with dummies | c2_c1_ratio 1.44 to 1.50 |

## 6. Repository

| folder | contents |
|---|---|
| design/ | leaf cells (xschem) |
| layout/ | Magic Tcl scripts of the drawn cells and the extraction script |
| spice/ | levels above the leaf cells |
| benches/ | ngspice decks, the bench fixture and benches/README.md (CPU time, bench figures) |
| measure/ | Python measurements that ngspice cannot make (tone phasors, S11, NF, phase margin, settling) |
| tests/ | pytest known-answer tests, test decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | aldpole.toml, the locked limits aldpole.limits.toml, the drawn cells' configurations and the pending list |
| doc/ | design_review.rst, crossed_corners.md, one note per design failure in doc/notes/, layout plots in doc/plots/ |
