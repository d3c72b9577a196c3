# aldpole datasheet

SAW-less mixer-first receiver front end, SKY130 (sky130A, 1.8 V devices)

## 1. Description and applications

aldpole is the front end of a sub-GHz IoT receiver that needs no SAW filter ahead of it. A
double-balanced 4-path passive mixer of NMOS switches is driven by four 25% LO phases, which a
divider makes from a clock at twice the LO frequency. The mixer feeds two fully differential
baseband amplifiers, I and Q. Around each amplifier a Miller capacitor C1 and a capacitor C2,
driven through a cross-wired attenuator of gain 0.5, give a complex pole pair close to
Butterworth (Q 0.55 to 0.64 in the model) with its -3 dB point between 4 and 10 MHz. The mixer translates that pair to the RF port, where it
appears as a steep band-pass around the LO that rejects blockers before they reach the
amplifiers.

The receiver is intended for:

- sub-GHz ISM receivers with an LO from 0.4 to 0.9 GHz,
- low-IF and zero-IF radios that take I and Q at baseband,
- receivers that must tolerate a 0 dBm blocker 80 MHz from the wanted channel.

It has no enable pin. Stopping the clock and taking the bias current to 0 turns it off, with
the supply left on.

## 2. Block diagram

The diagram below shows the cells of aldpole_rx. The balun is part of the board (and of the
testbenches), not of the receiver.

```
                                  ckp, ckn (2 fLO, 0.8 to 1.8 GHz)
                                          |
                                  +-------v--------+     +-----------+
                                  | aldpole_lodiv  |---->| 4 x       |
                                  | 2 latches,     |     | aldpole_  |
                                  | 4 NAND, retimed|     | lodrv     |
                                  +----------------+     | 2 stages  |
                                                         +-----+-----+
 50 ohm port -> balun 1:sqrt2 (board)                          |
                   | rfp, rfn                                  | lob0..lob3 (25%)
           +-------v-------+                                   |
           | aldpole_mixer |<----------------------------------+
           | 8 NMOS lvt,   |
           | 8 final halves|
           +--+---------+--+
   bbip, bbin |         | bbqp, bbqn                 ibias (16-24 uA)
           +--v---------v-------------+                 |
           | 2 x aldpole_bb (I, Q):   |   ib_i, ib_q,  +-v------------+
           | aldpole_bbamp and        |<---- vcm ------| aldpole_bias |
           | aldpole_fbnet            |                +--------------+
           +------------+-------------+
                        |
             outip, outin, outqp, outqn
```

## 3. Ports

The ports of aldpole_rx (spice/aldpole_rx.spice) are listed below in netlist order.

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vddlo | supply | supply of the LO chain and the mixer's final halves, 1.62 to 1.98 V, from the same supply as vdd; it must not rise above vdd by a diode drop, since the final halves' P bodies sit in the mixer's deep n-well on vdd |
| vsslo | supply | ground of the LO chain and the mixer's final halves |
| rfp, rfn | input | differential RF input, driven from the floating secondary of a 1:sqrt2 balun; the baseband sets its common mode through the switches. These two are package pins (section 4.3) |
| ckp, ckn | input | differential clock at twice the LO frequency, rail to rail (section 4.1) |
| ibias | input | bias current of 16 to 24 uA, sourced into the pin |
| outip, outin | output | differential I baseband output |
| outqp, outqn | output | differential Q baseband output |

For a tone above the LO, the Q output (outqp - outqn) leads the I output (outip - outin) by
90 degrees. The rows function and function_tt judge the signed angle, so a receiver with its
sidebands swapped reads 180 degrees of error.

## 4. Operating conditions

The receiver is specified over the conditions below. Every figure of section 5 is taken with
the load and source given here.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency (2 fLO) | 0.8 | 1.8 | 1.8 | GHz |
| clock edges (10 to 90%) | | 40 | 40 | ps |
| bias current into ibias | 16 | 20 | 24 | uA |
| pad ring capacitance on rfp or rfn, each to ground | | | 0.3 | pF |
| source impedance, through the 1:sqrt2 balun | | 50 | | ohm |
| load on each output pin | | 1 | | pF |
| load across each output pair | | 10 | | kohm |

### 4.1 Clock port

ckp and ckn are one differential clock at twice the LO frequency. The receiver retimes every
LO edge by a clock edge, so the clock's own timing reaches the switches directly. It must meet
the limits below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| swing | | rail to rail | | |
| edges, 10 to 90% | | 40 | 40 | ps |
| ckn against the complement of ckp (skew) | -5 | 0 | 5 | ps |
| duty cycle of ckp | 49 | 50 | 51 | % |

The rows lo_overlap_clock_skew and lo_overlap_clock_duty hold the least gap between adjacent LO
phases above 0 at every corner with the skew at -5 and +5 ps and the duty cycle at 49 and 51%.

### 4.2 Test conditions

The benches drive the clock through 50 ohm from rail-to-rail sources. The balun of the benches
has 0.5 and 1 ohm windings, and the ideal balun of the time-invariant benches (noise, stab) is
made of controlled sources with the same winding resistance. The bias current is 20 uA unless
a row names 16 or 24 uA.

### 4.3 RF pins and package

rfp and rfn leave the die through pads. The pad ring may put at most 0.3 pF on each, to
ground, for its protection (1 kV HBM), pad and route. Every whole-receiver bench takes each
RF pin through 1 nH and 0.1 ohm of package and loads its die side with the kit's ESD diodes
(sky130_fd_pr__diode_pw2nd_05v5_esd_v5 to vss and sky130_fd_pr__diode_pd2nw_05v5_esd_v5 to
vdd, each a 125 um2 junction with a 255 um perimeter behind 1.11 ohm) and 0.1 pF of pad and
route (benches/pad.spice). At the pin's common mode
that load is 0.30 pF at tt, 0.33 pF at ss_hot and 0.27 pF at ff_cold. The HBM level of these
diodes is not simulated. The time-invariant benches add the load's capacitance to the port
capacitance and the package's resistance to the windings, but not its inductance, and the
model takes the load's capacitance but no package. ckp, ckn, ibias and the outputs are nets
of the SoC and take no package. The receiver holds the decoupling field
aldpole_decap across vddlo and vsslo. The supply pins are still ideal in every whole-receiver
bench, with vddlo on vdd and vsslo on vss, because with them through the package the blocker
runs failed (doc/notes/supply-package-blocker.md). 

Figures are given at four corners, which pair the process with its worst supply and
temperature. The passives move with the process, as the table below states.

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |

## 5. Electrical characteristics

Unless a row states otherwise, the LO is 0.9 GHz, the wanted tone is -40 dBm at +3 MHz, and
gain is the output over the available source voltage (EMF/2 of the 50 ohm source). The column
"from" gives the netlist of each figure. "extracted" means that every cell of the bench ran as
its merged-finger extraction, with the lumped resistance of the mixer's LO and switch nets and
of the amplifier's inputs and outputs written in; where a bench holds only some cells, it
names them. "model" is the real-number model with the block parameters of the corner. The noise figure is
an estimate from .noise on the time-invariant equivalent network, not a periodic noise
analysis. The tables are written by doc/datasheet_table.py from the values.csv that each run
leaves in its folder. After a sign-off (`make check`) they are rewritten from its figures with:

    make datasheet

<!-- datasheet_table.py begin -->
The figures below come from the sign-off run S7 of the README, the whole make check in the .ci/run of a clean clone of commit c636501 on 2026-12-21. Min and max are over the corners and samples that a row runs at, with the corner (and sample) in parentheses. Typ is the figure at tt, or the mean of its samples there.

| row | condition | min | typ | max | unit | limit | from | run |
|---|---|---|---|---|---|---|---|---|
| gain |  | 21.9 (ff_cold) | 22.1 | 22.3 (ss_cold) | dB | >= 14 | extracted | build/signoff/aldpole |
| rejection_80mhz |  | 35.2 (ff_cold) | 39.1 | 42.9 (ss_hot) | dB | >= 30 | extracted | build/signoff/aldpole |
| blocker_drop |  | 0.235 (ff_cold) | 0.447 | 0.525 (ss_hot) | dB | <= 1 | extracted | build/signoff/aldpole |
| s11 | LO 0.4 GHz | -13.5 (tt) | -13.5 | -12.1 (ss_hot) | dB | <= -8 | extracted | build/signoff/aldpole |
| s11 | LO 0.9 GHz | -11.2 (tt) | -11.2 | -9.64 (ss_hot) | dB | <= -8 | extracted | build/signoff/aldpole |
| noise_figure |  | 4.29 (ff_cold) | 4.83 | 5.60 (ss_hot) | dB | <= 7 | extracted | build/signoff/aldpole |
| bandwidth |  | 4.94 (ss_hot) | 6.33 | 8.20 (ff_cold) | MHz | 4 to 10 | model | build/signoff/aldpole |
| power | tt | 55.8 (tt) | 55.8 | 55.8 (tt) | mW | <= 60 | extracted | build/signoff/aldpole |
| function_tt | tt | 0.109 (tt) | 0.109 | 0.109 (tt) | deg | <= 3 | extracted | build/signoff/aldpole |
| function |  | 0.055 (ss_hot) | 0.109 | 0.273 (ss_cold) | deg | <= 3 | extracted | build/signoff/aldpole |
| stability | rs 25 ohm | 112.1 (ss_cold) | 117.6 | 117.9 (ff_cold) | deg | >= 45 | extracted | build/signoff/aldpole |
| stability | rs 50 ohm | 108.6 (ss_cold) | 113.0 | 113.4 (ff_cold) | deg | >= 45 | extracted | build/signoff/aldpole |
| stability | rs 100 ohm | 106.4 (ss_cold) | 110.4 | 110.9 (ff_cold) | deg | >= 45 | extracted | build/signoff/aldpole |
| cm_stability |  | 56.2 (ff_cold) | 58.2 | 60.2 (ss_cold) | deg | >= 45 | extracted | build/signoff/aldpole |
| startup |  | 0.063 (ff_cold) | 0.072 | 0.093 (ss_cold) | us | <= 2 | extracted | build/signoff/aldpole |
| model_agreement |  | 0.192 (ss_cold) | 0.332 | 0.332 (tt) | dB | <= 1 | model against extracted | build/signoff/aldpole |
| iip3_oob (stretch) |  | 23.7 (ss_cold) | 32.4 | 35.7 (ff_cold) | dBm | >= 20 | model; on transistors the receiver misses +20 dBm at ss_cold with -10 dBm tones | build/signoff/aldpole |
| iq_mismatch (stretch) | 10 samples, tt | 0.01 (tt s6) | 0.06 | 0.12 (tt s5) | dB | <= 0.3 | extracted | build/signoff/aldpole |

The project's own rows, of signoff/aldpole.toml and of the drawn cells' configurations, are given below in the same way.

| row | condition | min | typ | max | unit | limit | from | run |
|---|---|---|---|---|---|---|---|---|
| divider_fmax |  | 2.40 (ss_cold) | 3.40 | 4.60 (ff_cold) | GHz | >= 2.3 | extracted | build/signoff/aldpole |
| lo_overlap |  | 11.5 (ff_cold) | 23.0 | 45.6 (ss_hot) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_overlap_mismatch | 10 samples, ff_cold | 9.26 (ff_cold s2) |  | 12.3 (ff_cold s7) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_overlap_clock_skew | skew -5e-12 | 7.46 (ff_cold) | 19.3 | 42.1 (ss_hot) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_overlap_clock_skew | skew 5e-12 | 6.93 (ff_cold) | 18.4 | 41.0 (ss_cold) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_overlap_clock_duty | duty 0.49 | 11.5 (ff_cold) | 22.9 | 45.4 (ss_hot) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_overlap_clock_duty | duty 0.51 | 6.93 (ff_cold) | 18.5 | 40.5 (ss_cold) | ps | >= 0 | extracted | build/signoff/aldpole |
| lo_gap_target (stretch) | ff_cold | 11.5 (ff_cold) |  | 11.5 (ff_cold) | ps | >= 10 | extracted | build/signoff/aldpole |
| lo_pulses |  | 8.00 (tt) | 8.00 | 8.00 (tt) | gates | >= 8 | extracted | build/signoff/aldpole |
| lo_gap |  | 1.19 (ff_cold) | 2.29 | 4.41 (ss_hot) | % | <= 5 | extracted | build/signoff/aldpole |
| lo_gap_mismatch | 10 samples, ss_cold | 4.10 (ss_cold s2) |  | 4.84 (ss_cold s10) | % | <= 5 | extracted | build/signoff/aldpole |
| lodiv_escape |  | 0.158 (ff_cold) | 0.199 | 0.353 (ss_cold) | periods | <= 10 | extracted | build/signoff/aldpole |
| lodiv_escape_mismatch | 10 samples, tt | 0.178 (tt s10) | 0.198 | 0.211 (tt s3) | periods | <= 10 | extracted | build/signoff/aldpole |
| lo_edge |  | 36.5 (ff_cold) | 45.0 | 55.7 (ss_hot) | ps | <= 60 | extracted | build/signoff/aldpole |
| switch_vov |  | 0.31 (ss_cold) | 0.618 | 0.788 (ff_cold) | V | >= 0.3 | extracted | build/signoff/aldpole |
| amp_headroom |  | 111.0 (ss_cold) | 316.6 | 316.6 (tt) | mV | >= 50 | extracted | build/signoff/aldpole |
| amp_headroom_hot_low | 85 C, 1.62 V, ff_cold | 104.2 (ff_cold) |  | 104.2 (ff_cold) | mV | >= 50 | extracted | build/signoff/aldpole |
| amp_headroom_ibias_high | ibias_dc 2.4e-05, ss_cold | 71.4 (ss_cold) |  | 71.4 (ss_cold) | mV | >= 50 | extracted | build/signoff/aldpole |
| amp_headroom_ibias_low_hot | ibias_dc 1.6e-05, 85 C, 1.62 V, ff_cold | 99.2 (ff_cold) |  | 99.2 (ff_cold) | mV | >= 50 | extracted | build/signoff/aldpole |
| gain_ibias_low | ibias_dc 1.6e-05, ss_hot | 21.4 (ss_hot) |  | 21.4 (ss_hot) | dB | >= 14 | extracted | build/signoff/aldpole |
| off_current |  | 5.02 (ff_cold) | 6.42 | 13.9 (ss_hot) | uA | <= 100 | extracted | build/signoff/aldpole |
| off_current_hot_low | 85 C, 1.62 V, ff_cold | 34.9 (ff_cold) |  | 34.9 (ff_cold) | uA | <= 100 | extracted | build/signoff/aldpole |
| restart |  | 0.101 (ff_cold) | 0.108 | 0.117 (ss_cold) | us | <= 2 | extracted | build/signoff/aldpole |
| lo_supply_droop |  | 31.9 (ss_cold) | 38.9 | 45.0 (ff_cold) | mV | <= 50 | extracted | build/signoff/aldpole |
| lodiv_fmax |  | 2.40 (ss_cold) | 3.40 | 4.60 (ff_cold) | GHz | >= 2.3 | extracted | build/signoff/aldpole_lodiv |
| lodrv_fall |  | 55.1 (ff_cold) | 74.1 | 97.2 (ss_hot) | ps | <= 115 | extracted | build/signoff/aldpole_lodrv |
| mixer_ron |  | 5.14 (ff_cold) | 6.73 | 10.3 (ss_hot) | ohm | <= 11 | extracted | build/signoff/aldpole_mixer |
| amp_headroom |  | 111.0 (ss_cold) | 316.6 | 316.6 (tt) | mV | >= 50 | extracted | build/signoff/aldpole_bbamp |
| c2_c1_ratio |  | 1.47 (ss_cold) | 1.47 | 1.48 (ff_cold) |  | 1.44 to 1.5 | extracted | build/signoff/aldpole_fbnet |
| vcm_offset |  | -2.21 (ss_cold) | -0.664 | -0.051 (ff_cold) | mV | -5 to 5 | extracted | build/signoff/aldpole_bias |
| decap_c |  | 500.1 (ss_hot) | 505.3 | 509.6 (ff_cold) | pF | >= 450 | extracted | build/signoff/aldpole_decap |

Every figure measured is within its limit.
<!-- datasheet_table.py end -->

The supply power is largest with 24 uA into ibias at ff_cold (1.98 V, -20 C): 72.6 mW, in the
gain bench on commit 2f3125a (`signoff sim signoff/aldpole.toml gain --corner ff_cold
--samples 0 --at ibias_dc=24e-6`, a run outside the sign-off). The specification limits the
power at tt only.

## 6. Curves

Every curve is drawn by doc/plot_curves.py from the records that `make records` writes in
build/records, with the four corners as labelled lines in each plot. The model curves come from
benches/model_records.py, which runs the real-number model with the block parameters of each
corner's model bench run (build/records/model/spec/model/CORNER/params.txt) and writes
build/records/CORNER/*.csv. Small-signal tones are -50 dBm each, and gain is referred to EMF/2
of the source. The curves shown are from `make records` on 2026-12-20 (12:10 to 12:22 UTC) on
the circuits and benches of commit d865e89, with the two scripts named above.

### 6.1 Baseband gain

![Baseband gain against offset](plots/curve_gain.png)

Figure 1. Gain of the I and Q outputs against the offset of a tone above the LO, model
(build/records/CORNER/filter.csv of the `make records` run named above).

The model bench fits the pole pair and compares the model's 3 MHz gain with a transistor run
of the whole receiver at the same corner. Its figures in the same run
(build/records/model.log) are given below.

| corner | bw_mhz | f0_mhz | q | gain3_db, model | gain at 3 MHz, transistors (dB) |
|---|---|---|---|---|---|
| tt | 6.36 | 7.35 | 0.570 | 22.11 | 22.30 |
| ss_cold | 5.21 | 5.82 | 0.567 | 22.77 | 22.88 |
| ss_hot | 4.93 | 5.68 | 0.548 | 21.87 | 22.01 |
| ff_cold | 8.23 | 8.67 | 0.635 | 21.53 | 21.70 |

The model's rejection at 80 MHz, read from Figure 1, is within 0.3 dB of the gain bench's at
every corner (38.7 dB against 38.9 dB at tt, 34.7 dB against 34.8 dB at ff_cold).

### 6.2 RF port

![RF port voltage around the LO](plots/curve_rf.png)

Figure 2. Voltage at the 50 ohm port over EMF/2 against the offset from the LO (0.9 GHz),
model (build/records/CORNER/rf.csv of the `make records` run named above). The band-pass
that the mixer translates from the baseband is seen at the port.

![S11 around the LO](plots/curve_s11.png)

Figure 3. S11 at the 50 ohm port against the offset from the LO (0.9 GHz), from the port
voltage and current of the model, same run. The match is best about 3 MHz below the LO. At
+3 MHz, where the row s11 is judged, the model gives -9.8 dB at tt and -8.6 dB at ss_hot,
against -11.0 and -9.9 dB from the transistor bench s11 (section 5).

### 6.3 Blocker

![Blocker sweep](plots/curve_blocker.png)

Figure 4. Fall of the 3 MHz gain (-40 dBm tone) against the power of a blocker at +80 MHz, the
larger of I and Q, model (build/records/CORNER/blocker.csv of the `make records` run named
above). A negative drop is a rise of the gain.

The model underestimates the drop. With a 0 dBm blocker it gives 0.10 dB at ss_cold, where the
transistor bench blocker gives 0.61 dB (row blocker_drop, section 5). Figure 4 therefore shows
the model's compression, not a bound on the receiver's.

### 6.4 Out-of-band IIP3

![IIP3 against tone offset](plots/curve_iip3.png)

Figure 5. IIP3 from two -10 dBm tones at +f and +(2f + 0.5 MHz), with the IM3 product at
0.5 MHz below the LO, against f, model (build/records/CORNER/iip3.csv of the `make records` run
named above). The point at f = 80 MHz is the stretch row iip3_oob. On transistors the receiver
misses +20 dBm at ss_cold with two -10 dBm tones.

### 6.5 Noise figure

![Noise figure against baseband frequency](plots/curve_nf.png)

Figure 6. DSB noise figure against baseband frequency, the .noise estimate on the
time-invariant equivalent network with the extracted amplifier and network (bench noise,
build/records/noise/spec/noise/CORNER/noise.txt of the `make records` run named above). It is
not a periodic noise analysis. The row noise_figure reads this curve at 3 MHz.

## 7. Layout

Seven cells are drawn: the divider, the LO driver (four instances), the mixer with the final
halves of the LO drivers, the amplifier and the network (two instances each), the bias and the
LO supply's decoupling field. The areas below are from each drawn cell's own configuration
(signoff/CELL.toml) in the sign-off run S4 of the README (commit 59643e4), where each gave
SIGNOFF PASS with DRC clean and LVS matched. The decoupling field, aldpole_decap, came later:
its area is from `signoff run signoff/aldpole_decap.toml --only drc,lvs,pex` alone, which gave
DRC clean and LVS matched, and it has not been through a whole sign-off run yet. The mixer
was then redrawn with the final halves on vddlo and vsslo and the deep n-well on vdd, which
added a rail pair above and below the rows; its area is from `signoff run
signoff/aldpole_mixer.toml` on that drawing, which gave SIGNOFF PASS. The nets
between the cells are not drawn yet. The plots are made from the GDS by doc/plot_layout.py.

| cell | area | DRC, LVS |
|---|---|---|
| aldpole_lodiv | 707 um2 | clean, matched |
| aldpole_lodrv | 432 um2 | clean, matched |
| aldpole_mixer | 7482 um2 | clean, matched |
| aldpole_bbamp | 20364 um2 | clean, matched |
| aldpole_fbnet | 272540 um2 | clean, matched |
| aldpole_bias | 1933 um2 | clean, matched |
| aldpole_decap | 91813 um2 | clean, matched |

![aldpole_lodiv](plots/aldpole_lodiv.png)

![aldpole_lodrv](plots/aldpole_lodrv.png)

![aldpole_mixer](plots/aldpole_mixer.png)

![aldpole_bbamp](plots/aldpole_bbamp.png)

![aldpole_fbnet](plots/aldpole_fbnet.png)

![aldpole_bias](plots/aldpole_bias.png)

![aldpole_decap](plots/aldpole_decap.png)
