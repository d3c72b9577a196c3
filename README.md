# aldpole

aldpole is a SAW-less mixer-first receiver front end for a sub-GHz IoT radio on SKY130
(sky130A, 1.8 V devices). A double-balanced 4-path NMOS passive mixer feeds two fully
differential complementary-input baseband amplifiers. Around each amplifier a Miller
capacitor C1 and a capacitor C2, driven through a cross-wired attenuator of gain 0.5, make a
complex pole pair close to Butterworth, and the passive mixer translates that pair to the RF port as
a steep band-pass (capacitive positive feedback, after "Enhanced-Selectivity High-Linearity
Low-Noise Mixer-First Receiver with Complex Pole Pair due to Capacitive Positive Feedback",
Sections II to IV). The receiver takes a 2xLO clock of 0.8 to 1.8 GHz and a 16 to 24 uA bias
current, runs from 1.62 to 1.98 V over -20 to 85 C, and gives differential I and Q baseband
outputs. It has no enable: stopping the clock and the bias current turns it off.

## 1. Block diagram

```
  50 ohm port -> balun 1:sqrt2 (bench)              ckp/ckn (2 fLO, 0.8-1.8 GHz)
                  |  rfp/rfn                                |
                  v                                 +-------v--------+
          +---------------+ lob0..lob3 (25%) +-----+ | aldpole_lodiv  |
          | aldpole_mixer |<-----------------| 4 x |<| 2 latches,     |
          | 8 NMOS lvt,   |                  |lodrv| | NAND gating    |
          | 8 final halves|                  +-----+ +----------------+
          +--+---------+--+
      bbip/bbin     bbqp/bbqn
             v         v            ibias (16-24 uA)
   +------------------------+       |
   | aldpole_bbamp (x2)     |<--+---v----------+
   | + aldpole_fbnet (x2)   |   | aldpole_bias | ib_i, ib_q, vcm
   +-----------+------------+   +--------------+
     outip/outin, outqp/outqn
```

## 2. Results

The table below gives, for every row of the specification and the project's own rows, the
worst figure over the corners tt, ss_cold, ss_hot and ff_cold, and its margin to the limit.
Each figure comes from the run that its row names. S12 is the whole `make check` in the
`.ci/run` of a clean clone of commit d6343a4 (2026-12-21, SIGNOFF OPEN: spec 34 of 34, faults
4 of 5), the final circuits with the LO supply pair in the mixer, the field in aldpole_rx and
the RF pins' pad diodes on the kit's ESD models; its rows are those that this table gives as
S12. S9 is the same for commit 95f80ab (before the supply pair), and S7 for commit c636501;
rows without a later figure keep S7's. "Extracted" means that every drawn cell
(divider, driver, mixer, amplifier, network, bias and the LO supply's decoupling field) is
simulated as its merged-finger extraction, with the lumped resistance of the mixer's LO and
switch nets, of the amplifier's inputs and outputs and of the field's grid written in
(benches/README.md, section 6). The nets between the cells are not drawn and carry no
resistance or capacitance (signoff/pending, top_level_routes). The RF pins reach the bench's
balun through 1 nH and 0.1 ohm of package and carry the kit's ESD diodes and 0.1 pF of pad
(datasheet, section 4.3). The supplies are ideal, with vddlo on vdd and vsslo on ground
(doc/notes/supply-package-blocker.md). "Model" is the real-number model (model/,
Verilator) with the block parameters that bench model measures on the extracted cells at that
corner. Rows that are not met stand in signoff/pending with their reasons.

| row | limit | figure | corner | run | from | margin | status |
|---|---|---|---|---|---|---|---|
| gain | >= 14 dB | 21.80 dB | ff_cold | S12 | extracted | 7.80 dB | met |
| rejection_80mhz | >= 30 dB | 35.18 dB | ff_cold | S12 | extracted | 5.18 dB | met |
| blocker_drop | <= 1.0 dB | 0.471 dB | ss_cold | S12 | extracted | 0.529 dB | met; 0.525 dB at ss_hot in S7 was mostly the plain pad diodes' numerical error (doc/notes/pad-diode-internal-node.md) |
| s11 (0.4 and 0.9 GHz) | <= -8 dB | -9.63 dB | ss_hot, 0.9 GHz | S12 | extracted | 1.63 dB | met |
| noise_figure | <= 7 dB | 5.60 dB | ss_hot | S12 | extracted amplifier, network and bias, switch path and pad ring from copies of the drawn mixer and of the pad, in the time-invariant network; estimate from .noise | 1.40 dB | met |
| bandwidth | 4 to 10 MHz | 4.94 to 8.20 MHz | ss_hot, ff_cold | S12 | model | 0.94 MHz (ss_hot) | met |
| power | <= 60 mW | 56.29 mW | tt | S12 | extracted | 3.71 mW | met; 72.6 mW with 24 uA into ibias at ff_cold, 1.98 V, which no row limits (datasheet, section 5) |
| function_tt | <= 3 deg | 0.054 deg | tt | S12 | extracted | 2.95 deg | met; the signed phase of Q against I (datasheet, section 3) |
| function | <= 3 deg | 0.138 deg | ss_cold | S12 | extracted | 2.86 deg | met |
| stability (rs 25, 50, 100 ohm) | >= 45 deg | 106.4 deg | ss_cold, rs 100 | S12 | extracted amplifier and network, switch path from a copy of the drawn mixer, in the time-invariant network | 61.4 deg | met |
| cm_stability | >= 45 deg | 56.21 deg | ff_cold | S12 | extracted | 11.21 deg | met |
| startup | <= 2 us | 0.093 us | ss_cold | S12 | extracted | 1.91 us | met |
| model_agreement | <= 1 dB | 0.397 dB | tt | S12 | model against a transistor gain run, extracted | 0.603 dB | met |
| iip3_oob (stretch) | >= +20 dBm | +23.8 dBm | ss_cold | S12 | model; on transistors the receiver misses +20 dBm at ss_cold with -10 dBm tones | 3.8 dB | met |
| iq_mismatch (stretch, 10 samples at tt) | <= 0.3 dB | 0.089 dB | tt, sample 4 | S12 | extracted | 0.211 dB | met |
| divider_fmax (own) | >= 2.3 GHz | 2.4 GHz | ss_cold | S7 | extracted | 0.1 GHz | met |
| lo_overlap (own, least signed gap) | >= 0 ps | 11.48 ps | ff_cold | S12 | extracted | 11.48 ps | met |
| lo_overlap_mismatch (own, 10 samples at ff_cold) | >= 0 ps | 9.26 ps | ff_cold, sample 2 | S7 | extracted | 9.26 ps | met |
| lo_overlap_clock_skew (own, ckn 5 ps early and late) | >= 0 ps | 6.93 ps | ff_cold, ckn 5 ps late | S7 | extracted | 6.93 ps | met |
| lo_overlap_clock_duty (own, ckp at 49 and 51%) | >= 0 ps | 6.94 ps | ff_cold, 51% | S7 | extracted | 6.94 ps | met |
| lo_gap_target (own, design target) | >= 10 ps | 11.48 ps | ff_cold | S12 | extracted | 1.48 ps | met |
| lo_pulses (own) | 8 gates | 8 gates | every corner | S7 | extracted | | met |
| lo_gap (own) | <= 5 % | 4.41 % | ss_hot | S7 | extracted | 0.59 % | met |
| lo_gap_mismatch (own, 10 samples at ss_cold) | <= 5 % | 4.84 % | ss_cold, sample 10 | S7 | extracted | 0.16 % | met |
| lo_edge (own) | <= 60 ps | 55.75 ps | ss_hot | S12 | extracted, 6.33 ohm lumped on each gate net | 4.27 ps | met |
| lodiv_escape (own) | <= 10 periods | 0.35 periods | ss_cold | S7 | extracted | 9.65 | met |
| lodiv_escape_mismatch (own, 10 samples at tt) | <= 10 periods | 0.21 periods | tt, sample 3 | S7 | extracted | 9.79 | met |
| switch_vov (own) | >= 0.3 V | 0.310 V | ss_cold | S7 | extracted | 0.010 V | met; 0.270 V at fs, -20 C, 1.62 V (doc/crossed_corners.md, pending) |
| amp_headroom (own) | >= 50 mV | 111.0 mV | ss_cold | S7 | extracted | 61.0 mV | met |
| amp_headroom_hot_low (own, ff, 85 C, 1.62 V) | >= 50 mV | 104.2 mV | ff, 85 C, 1.62 V | S7 | extracted | 54.2 mV | met |
| amp_headroom_ibias_high (own, 24 uA) | >= 50 mV | 71.4 mV | ss_cold | S7 | extracted | 21.4 mV | met |
| amp_headroom_ibias_low_hot (own, 16 uA, ff, 85 C, 1.62 V) | >= 50 mV | 99.2 mV | ff, 85 C, 1.62 V | S7 | extracted | 49.2 mV | met |
| gain_ibias_low (own, 16 uA) | >= 14 dB | 21.73 dB | ss_hot | S12 | extracted | 7.73 dB | met |
| off_current (own) | <= 100 uA | 13.9 uA | ss_hot | S7 | extracted | 86.1 uA | met |
| off_current_hot_low (own, ff, 85 C, 1.62 V) | <= 100 uA | 34.9 uA | ff, 85 C, 1.62 V | S7 | extracted | 65.1 uA | met |
| restart (own) | <= 2 us | 0.117 us | ss_cold | S7 | extracted | 1.88 us | met |
| lo_supply_droop (own, LO chain alone on vddlo and vsslo) | <= 50 mV | 45.0 mV | ff_cold | S7 | extracted LO chain, final halves and decoupling field, 1 nH and 0.1 ohm a pin | 5.0 mV | met; 46.1 mV at ff_cold by hand once the mixer's deep n-well moved onto vdd; the receiver benches still tie vddlo and vsslo to the ideal vdd and ground (pending, lo_supply) |

The model bench prints, beside its rows, the pole pair that it fits to the model's response and
the 3 MHz gain of both. The table below gives them from run S7.

| corner | bw_mhz | f0_mhz | q | gain3_db, model | gain at 3 MHz, transistors | agree_db | iip3_dbm | blocker drop at 0 dBm, model |
|---|---|---|---|---|---|---|---|---|
| tt | 6.33 | 7.26 | 0.578 | 22.00 dB | 22.34 dB | 0.332 | 32.4 | -0.04 dB |
| ss_cold | 5.21 | 5.86 | 0.566 | 22.68 dB | 22.87 dB | 0.192 | 23.7 | 0.12 dB (1 dB at +8.0 dBm) |
| ss_hot | 4.94 | 5.75 | 0.545 | 21.88 dB | 22.16 dB | 0.289 | 28.8 | 0.06 dB |
| ff_cold | 8.20 | 8.13 | 0.656 | 21.46 dB | 21.71 dB | 0.248 | 35.7 | -0.07 dB |

At tt, ss_hot and ff_cold the model's drop stays under 1 dB up to +10 dBm, the top of its
sweep, and the bench says so in its log instead of printing b1db_dbm. The model's blocker drop
is far below the transistors' (0.26 to 0.50 dB in bench blocker), so the blocker row is judged
on the transistors only (doc/design_review.rst, MR4). The datasheet, doc/datasheet.md, gives
the electrical characteristics over the corners, the clock port (section 4.1) and the curves
per corner. Its main curve, the baseband gain from the model, is below (`make records` on the
circuits and benches of commit d865e89; the records have not been rerun on the drawn LO path).

![Baseband gain against offset, model, four corners](doc/plots/curve_gain.png)

The drawn cells' own configurations, run in the same `make check`, give the figures below.

| configuration | DRC | LVS | area | row | figure, worst corner |
|---|---|---|---|---|---|
| signoff/aldpole_lodiv.toml | clean | matched | 707 um2 | lodiv_fmax >= 2.3 GHz | 2.4 GHz, ss_cold |
| signoff/aldpole_lodrv.toml | clean | matched | 432 um2 | lodrv_fall <= 115 ps | 97.2 ps, ss_hot |
| signoff/aldpole_mixer.toml | clean | matched | 7482 um2 | mixer_ron <= 11 ohm, with its lumped contacts and wiring | 10.36 ohm, ss_hot; this line is from `signoff run signoff/aldpole_mixer.toml` by hand on commit 90189b8, which added the LO supply pair (S9: 6546 um2, 10.34 ohm) |
| signoff/aldpole_bbamp.toml | clean | matched | 20364 um2 | amp_headroom >= 50 mV | 111.0 mV, ss_cold |
| signoff/aldpole_fbnet.toml | clean | matched | 272540 um2 | c2_c1_ratio 1.44 to 1.50 | 1.4743 to 1.4757 |
| signoff/aldpole_bias.toml | clean | matched | 1933 um2 | vcm_offset -5 to +5 mV | -2.21 mV, ss_cold |
| signoff/aldpole_decap.toml | clean | matched | 91813 um2 | decap_c >= 450 pF | 500.1 pF, ss_hot |

Run S7 planted five faults in signoff/aldpole.toml (S9 and S12 caught the same four and missed the same one). It caught four: with the Q outputs crossed at the receiver's
level, function_tt read 179.9 deg at tt; with Ra1 shorted in the schematic and the drawn
network, stability read -2.88 deg at ss_cold with rs = 100 ohm; with C1 built from twice its
units in the schematic and the drawn network, the model's bandwidth read 2.30 to 3.46 MHz (ss_hot to ff_cold); with pb1's
NAND clocked by ckp instead of ckn, lo_overlap read -181.7 ps at ff_cold. The fault
slave_on_ckp (the slave latch clocked by ckp) is not caught by function_tt: the retimed gating
keeps the phases near quadrature (1.57 deg) while I's gain falls to 16.8 dB against Q's 23.1 dB.
It stays as a listed miss in signoff/pending (doc/notes/fault-slave-latch-retimed.md). The
fbnet configuration's fault (one C2 unit left unconnected in the drawn network) fails lvs.
Each run leaves the figure of every corner in build/signoff/NAME/spec/values.csv, whose
netlist column reads "configured": the netlists that the configuration names, here the
extractions of every drawn cell. benches/README.md describes each bench and what it prints,
and gives the sign-off's CPU time against the gain run. It was 43.5 gain runs in S9 (243.7
against 5.60 CPU-minutes) and 45.7 in S7, against at most 36; S4 to S6, before the decoupling
field, the bias range rows and the RF pins' package, gave 39.0, 32.6 and 40.2. The budget is not met, and it
stands in signoff/pending (sign_off_cost). The crossed corners of the
specification's ranges are in doc/crossed_corners.md.

## 3. Getting started

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Verilator 5, the sky130A kit
under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (matplotlib for the curves), and `signoff`,
the project's sign-off command (`signoff help`). Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason.

Run the whole receiver at the typical corner (netlists, the drawn cells and their extraction,
then one run of the gain bench):

    make bench BENCH=gain CORNER=tt

Pass the tests (netlists, layout, the measurement tests, then `signoff run` on every
configuration in signoff/):

    make check

`.ci/run` installs what it uses and calls `make check`. `make model` builds the real-number
model into build/model/aldpole_model. `make records PLOT_PYTHON=python-with-matplotlib` runs
the model and noise benches at the four corners, writes the longer records (filter shape,
RF port and S11, blocker sweep, IIP3 against offset) and redraws the datasheet's curves, and
`make datasheet` rewrites the datasheet's section 5 from the last `make check`. Any bench runs alone at any corner with
`make bench BENCH=NAME CORNER=CORNER` (corners tt, ss_cold, ss_hot, ff_cold); it runs one
simulation, and `SAMPLES=10` adds a row's mismatch samples. The crossed corners of
doc/crossed_corners.md run by hand with `signoff sim benches/crossed.toml BENCH --corner NAME`.

## 4. Cells

Leaf cells are xschem schematics in design/; the levels above are hand-written SPICE in spice/.
The table below lists every cell with its ports in netlist order.

| cell | ports | contents |
|---|---|---|
| aldpole_lodiv | vdd vss ckp ckn pb0 pb1 pb2 pb3 | two static latches (master on ckp, slave on ckn) and four NAND gates retimed by the clock, with outputs active low: pb0 = nand(qb, ckp), pb1 = nand(i, ckn), pb2 = nand(q, ckp), pb3 = nand(ib, ckn); each pull-down runs through 395 ohm of res_high_po, which sets the non-overlap of adjacent phases; drawn |
| aldpole_lodrv | vdd vss in out | two inverters (30/24 and 110/58 um); in is pbK, active low, from the divider's gating NAND, and out is lobK, active low, into its phase's two final halves; drawn |
| aldpole_mixer | rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vddlo vsslo vdd vss | eight nfet_01v8_lvt switches, 240/0.15 um each, in four isolated p-wells tied to the baseband nodes, and against each switch the final half of its phase's driver (243/81 um inverter from lobK to the gate net loKp or loKn) on vddlo and vsslo; the deep n-well, and with it the final halves' P bodies, is on vdd and the substrate ring on vss, so vddlo must stay within a diode drop of vdd; drawn |
| aldpole_bbamp | vdd vss inp inn outp outn vcm ib cms cmi | complementary lvt inputs, NMOS sources at vss, one PMOS tail set by a resistive-sense CMFB; cms (sense) and cmi (error amplifier input) are joined one level up; drawn |
| aldpole_fbnet | inp inn outp outn yp yn vss | C1, C2, Ca, Co (cap_mim_m3_1 units of 29.2 um), RF, Ra1, Ra2, Ro (res_high_po); drawn |
| aldpole_bias | vdd vss ibias ib_i ib_q vcm | mirrors from 20 uA, vcm from a replica of four NMOS input fingers at 1.67 uA/um; drawn |
| aldpole_decap | vddlo vsslo | decoupling field of the LO supply: 2 x 1536 nfet_01v8 fingers of 10/2 um, about 250 pF direct and 250 pF behind 14 res_generic_po in parallel (2.2 ohm); in aldpole_rx across vddlo and vsslo, not yet placed in a drawn top level; drawn |
| aldpole_lo | vdd vss ckp ckn lob0 lob1 lob2 lob3 | lodiv and four lodrv |
| aldpole_bb | vdd vss inp inn yp yn vcm ib | bbamp and fbnet |
| aldpole_rx | vdd vss vddlo vsslo rfp rfn ckp ckn ibias outip outin outqp outqn | the whole receiver; the LO chain, the mixer's final halves and the decoupling field on vddlo and vsslo, everything else and the mixer's deep n-well on vdd and vss |

## 5. Layout

Seven cells are drawn by short Magic Tcl scripts in layout/ that call the kit's device
procedures: aldpole_lodiv, aldpole_lodrv, aldpole_mixer, aldpole_bbamp, aldpole_fbnet,
aldpole_bias and aldpole_decap. `make layout` writes build/layout/CELL.gds and a merged-finger, capacitance-only
extraction build/merged/CELL.spice (layout/extract.tcl), into which the mixer's, the
amplifier's and the decoupling field's lumped net resistances are written (layout/resist.tcl, measure/resistance.py).
Every transistor row simulates these netlists in place of the schematics. Each drawn cell has
its own configuration of kind analog (signoff/CELL.toml) with DRC, LVS and one row on that
cell alone. The plots in doc/plots/ are made from the GDS by doc/plot_layout.py.

| cell | area | matching | row of its own configuration |
|---|---|---|---|
| aldpole_mixer | 7482 um2 | eight switches in one orientation, I and Q mirrored about the rf spine, equal rf and bb route lengths; each final half against its switch, every finger's gate fed at both ends through strapped metal1 bars, 6.33 ohm lumped on every gate net; vddlo and vsslo rails inside the deep n-well's ring, vdd and vss rails over the rings, the P guard rings strapped to the well ring | mixer_ron <= 11 ohm: 10.36 ohm at ss_hot with its lumped contacts and wiring |
| aldpole_lodrv | 432 um2 | two stages side by side, each P over its N; the first stage's gates fed from one metal1 riser, the second stage's at both ends from one trunk | lodrv_fall <= 115 ps: 97.2 ps at ss_hot |
| aldpole_bbamp | 20364 um2 | input pairs in ABBA rows of 10 um fingers with dummies; sense resistors as equal units with dummies | amp_headroom >= 50 mV: 111.0 mV at ss_cold |
| aldpole_fbnet | 272540 um2 | 170 equal MIM units in one common-centroid array with a ring of 58 dummies; resistor strips with dummies | c2_c1_ratio 1.44 to 1.50: 1.4743 to 1.4757 |
| aldpole_lodiv | 707 um2 | four retiming gates drawn alike in one orientation, each resistor under its gate's NMOS pair, both latches drawn by one procedure; the four latch outputs on metal2 tracks of equal length; ckp and ckn on metal3 over both device rows, swapping places between the rows so that their gate risers have equal lengths | lodiv_fmax >= 2.3 GHz: 2.4 GHz at ss_cold |
| aldpole_bias | 1933 um2 | NMOS mirror in one row of 5 uA units, I and Q common-centroid; MBP and MBR in one common-centroid row; replica fingers with a dummy at each end | vcm_offset -5 to +5 mV: -2.21 mV at ss_cold |
| aldpole_decap | 91813 um2 | 24 capacitor rows in pairs with a substrate tap between pairs; metal3 straps, metal4 stripes and metal5 buses, the ports at the field's centre; 0.09 ohm lumped to the direct gates, 0.27 ohm to the damped ones | decap_c >= 450 pF: 500.1 pF at ss_hot |

Every area and figure in the table is from the cell's own configuration in run S7.

## 6. Repository

| folder | contents |
|---|---|
| design/ | leaf cells (xschem) |
| layout/ | Magic Tcl scripts of the drawn cells and the extraction script |
| spice/ | levels above the leaf cells |
| benches/ | ngspice decks, the bench fixture and benches/README.md (CPU time, bench figures) |
| model/ | the real-number SystemVerilog model of the mixer and baseband network (Verilator) |
| measure/ | Python measurements that ngspice cannot make (tone phasors, S11, NF, phase margin, settling, the model's figures) |
| tests/ | pytest known-answer tests, test decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | aldpole.toml, the locked limits aldpole.limits.toml, the drawn cells' configurations and the pending list |
| doc/ | datasheet.md, design_review.rst, crossed_corners.md, one note per design failure in doc/notes/, curves and layout plots in doc/plots/ with their scripts |
