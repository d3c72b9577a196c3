# aldpole crossed corners

## 1. Corners

The four locked corners of the sign-off pair the process with its own supply and temperature
(slow with 1.62 V, fast with 1.98 V). The corners below cross them within the specification's
ranges (1.62 to 1.98 V, -20 to 85 C, passives at either end against the transistors). They are
defined in benches/crossed.toml, which includes signoff/aldpole.toml and adds the seven
corners, and they are run by hand outside the sign-off:

    signoff sim benches/crossed.toml BENCH --corner NAME --samples 0

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | -20 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold_rchigh | ff | 1.98 V | -20 C | high |
| sf_cold_low | sf | 1.62 V | -20 C | nominal |
| sf_hot_low | sf | 1.62 V | 85 C | nominal |
| fs_cold_low | fs | 1.62 V | -20 C | nominal |
| fs_hot_low | fs | 1.62 V | 85 C | nominal |

## 2. Results

Each block's shortest bench ran once at every crossed corner, nominal (no mismatch), with all
six drawn cells as their merged extractions. The LO chain, mixer and noise figures are from
runs of commit 2f3125a, which holds the mended amplifier and the RF pins' pad ring in the
noise network. The amplifier (bench amp) and loop (bench stab) figures are from runs of commit
16daf2e, the same amplifier, with the PMOS input pair's body on vdd, MDR 80/0.5 and MC3/MC4
16/2 (amp-headroom-hot-low.md):

    signoff sim benches/crossed.toml lo lodiv lodiv_start mixer noise --corner NAME,... --samples 0
    signoff sim benches/crossed.toml amp --corner NAME,... --samples 0
    signoff sim benches/crossed.toml stab --corner NAME,... --samples 0

The limits are those of the rows named.

The table below gives the LO chain (benches lo, lodiv and lodiv_start).

| corner | min_gap_ps (0) | gap_pct (5) | edge_ps (60) | fmax_ghz (2.3) | escape_periods (10) |
|---|---|---|---|---|---|
| ss_cold_rclow | 29.8 | 3.03 | 50.4 | 2.4 | 0.35 |
| ff_hot_low | 20.6 | 2.08 | 52.0 | 3.4 | 0.21 |
| ff_cold_rchigh | 22.5 | 2.19 | 36.8 | 4.6 | 0.16 |
| sf_cold_low | 21.1 | 2.20 | 50.6 | 2.6 | 0.33 |
| sf_hot_low | 21.6 | 2.23 | 55.1 | 2.8 | 0.33 |
| fs_cold_low | 39.5 | 3.82 | 44.0 | 3.0 | 0.23 |
| fs_hot_low | 39.3 | 3.80 | 52.2 | 3.0 | 0.26 |

The table below gives the mixer (bench mixer) and the amplifier (bench amp).

| corner | vov_v (0.3) | ron_ohm | cport_pf | headroom_mv (50) | gm_ms | ro_ohm | off_ua |
|---|---|---|---|---|---|---|---|
| ss_cold_rclow | 0.310 | 9.23 | 0.97 | 111.0 | 114.6 | 232 | 0.087 |
| ff_hot_low | 0.576 | 7.72 | 0.89 | 104.2 | 89.4 | 204 | 0.081 |
| ff_cold_rchigh | 0.788 | 5.14 | 0.84 | 315.1 | 115.8 | 201 | 0.073 |
| sf_cold_low | 0.467 | 6.77 | 0.83 | 135.4 | 116.3 | 226 | 0.087 |
| sf_hot_low | 0.620 | 7.93 | 0.86 | 291.6 | 92.5 | 239 | 0.101 |
| fs_cold_low | 0.270 | 9.48 | 1.00 | 237.0 | 111.5 | 207 | 0.077 |
| fs_hot_low | 0.422 | 10.30 | 1.02 | 54.1 | 86.8 | 204 | 0.085 |

The table below gives the baseband loop in the time-invariant network (bench stab, the worst
of rs = 25, 50 and 100 ohm for the margins, rs = 50 ohm for the network's gain and bandwidth)
and the noise estimate (bench noise, commit 2f3125a, with the pad ring's capacitance and the
package's resistance on the RF pins).

| corner | pm_deg (45) | cm_pm_deg (45) | net_gain_db | net_bw_mhz | nf_db (7) |
|---|---|---|---|---|---|
| ss_cold_rclow | 111.2 | 57.5 | 21.3 | 8.30 | 4.58 |
| ff_hot_low | 117.8 | 60.6 | 20.4 | 7.97 | 5.56 |
| ff_cold_rchigh | 105.8 | 58.8 | 23.0 | 5.56 | 4.21 |
| sf_cold_low | 108.0 | 59.1 | 22.5 | 6.64 | 4.31 |
| sf_hot_low | 112.4 | 58.5 | 21.8 | 6.33 | 5.40 |
| fs_cold_low | 109.0 | 59.2 | 21.9 | 6.66 | 4.57 |
| fs_hot_low | 114.9 | 65.4 | 20.9 | 6.39 | 5.74 |

## 3. What failed

Every block works at every crossed corner. Three figures missed a row's limit there. Two are
now met, and one is not:

- switch_vov reads 0.270 V at fs, -20 C, 1.62 V against the 0.3 V of the own row, which holds
  at the four locked corners (0.310 V at ss_cold). The mixer bench's vcm replica sits highest
  there (0.629 V), so the on switch has the least overdrive; its on-resistance is 9.48 ohm,
  under the 11 ohm of mixer_ron, and noise_figure reads 4.57 dB there. It stands in
  signoff/pending (crossed_switch_vov_fs_cold); no change has been tried.

- The amplifier's off-state current at fs, 85 C, 1.62 V was 51 uA (bench amp), and the whole
  receiver's off_ua 107 uA against the 100 uA of off_current, from the leakage of the lvt tail
  device. The tail and its mirror diode are now regular-threshold devices
  (amp-tail-leakage-hot.md). With commit 16daf2e bench amp gives at most 0.10 uA at every
  crossed corner, and the receiver's offstate bench 18.4 uA at fs and 34.8 uA at ff, 85 C,
  1.62 V, with restarts within 0.110 us
  (`signoff sim benches/crossed.toml offstate --corner ff_hot_low,fs_hot_low --samples 0`).
  The bench's window closes 0.3 us after the bias stops, while the input pair's nodes still
  fall and draw their junction current from its vdd well (amp-headroom-hot-low.md). The ff
  crossing is kept as the own row off_current_hot_low.
- amp_headroom was negative at ff and fs, 85 C, 1.62 V (-13.2 and -72.0 mV against 50 mV).
  The PMOS input pair's Vsd equals its Vsg, 0.21 V at fs with its body on tail, and eo, which
  must equal the driver's hot Vgs, put the CMFB pair MC1 below saturation at fs. With the
  pair's body on vdd, MDR 80/0.5 and MC3/MC4 16/2 (commit 16daf2e, amp-headroom-hot-low.md)
  bench amp gives 104.2 mV at ff and 54.1 mV at fs, where the input pair sets the figure. The
  ff crossing stays the own row amp_headroom_hot_low of signoff/aldpole.toml. The blocker
  bench on the whole receiver of commit 2f3125a (this amplifier, the RF pins through the
  package and pad ring) gives drop_db 0.243 dB at ff and 0.535 dB at fs, 85 C, 1.62 V,
  against the 1 dB of blocker_drop
  (`signoff sim benches/crossed.toml blocker --corner ff_hot_low,fs_hot_low --samples 0`).
