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

Each block's shortest bench ran once at every crossed corner, nominal (no mismatch), with the
drawn mixer, amplifier and network as their merged extractions and the LO chain and bias as
schematics. The LO chain, mixer and noise figures are from runs of commit 3d7bb31, the
amplifier and loop figures from runs of commit 5a09691 (regular-threshold tail,
amp-tail-leakage-hot.md, and the CMFB pair sized for matching, cmfb-offset-iq-gain.md); the
limits are those of the rows named.

The table below gives the LO chain (benches lo, lodiv and lodiv_start).

| corner | overlap_ps (0) | gap_pct (5) | edge_ps (60) | fmax_ghz (2.3) | escape_periods (10) |
|---|---|---|---|---|---|
| ss_cold_rclow | 0 | 4.13 | 56.9 | 2.4 | 0.35 |
| ff_hot_low | 0 | 0.56 | 52.5 | 3.4 | 0.21 |
| ff_cold_rchigh | 0 | 0.25 | 38.2 | 4.6 | 0.15 |
| sf_cold_low | 0 | 1.77 | 57.7 | 2.6 | 0.33 |
| sf_hot_low | 0 | 0.99 | 58.5 | 2.8 | 0.24 |
| fs_cold_low | 0 | 3.65 | 47.3 | 3.0 | 0.22 |
| fs_hot_low | 0 | 3.05 | 52.8 | 3.0 | 0.25 |

The table below gives the mixer (bench mixer) and the amplifier (bench amp).

| corner | vov_v (0.3) | ron_ohm | cport_pf | headroom_mv (50) | gm_ms | ro_ohm | off_ua |
|---|---|---|---|---|---|---|---|
| ss_cold_rclow | 0.334 | 8.01 | 0.83 | 160.3 | 110.4 | 235 | 0.028 |
| ff_hot_low | 0.646 | 6.97 | 0.78 | -13.3 | 77.7 | 181 | 0.021 |
| ff_cold_rchigh | 0.838 | 3.43 | 0.75 | 205.8 | 108.9 | 200 | 0.021 |
| sf_cold_low | 0.500 | 5.35 | 0.73 | 165.6 | 112.4 | 227 | 0.028 |
| sf_hot_low | 0.667 | 7.15 | 0.75 | 231.0 | 88.9 | 240 | 0.023 |
| fs_cold_low | 0.307 | 8.24 | 0.90 | 148.8 | 105.7 | 207 | 0.019 |
| fs_hot_low | 0.474 | 9.89 | 0.88 | -72.2 | 70.0 | 157 | 0.023 |

The table below gives the baseband loop in the time-invariant network (bench stab, the worst
of rs = 25, 50 and 100 ohm for the margins, rs = 50 ohm for the network's gain and bandwidth)
and the noise estimate (bench noise).

| corner | pm_deg (45) | cm_pm_deg (45) | net_gain_db | net_bw_mhz | nf_db (7) |
|---|---|---|---|---|---|
| ss_cold_rclow | 114.1 | 65.1 | 21.3 | 8.26 | 4.23 |
| ff_hot_low | 125.8 | 87.3 | 19.4 | 7.98 | 5.43 |
| ff_cold_rchigh | 109.0 | 66.4 | 22.8 | 5.58 | 3.90 |
| sf_cold_low | 110.8 | 66.6 | 22.4 | 6.64 | 4.00 |
| sf_hot_low | 115.0 | 65.8 | 21.6 | 6.31 | 5.12 |
| fs_cold_low | 112.2 | 67.5 | 21.7 | 6.63 | 4.22 |
| fs_hot_low | 126.7 | 119.4 | 18.8 | 6.51 | 5.74 |

## 3. What failed

Every block works at every crossed corner. Two figures miss a row's limit there:

- The amplifier's off-state current at fs, 85 C, 1.62 V was 51 uA (bench amp), and the whole
  receiver's off_ua 107 uA against the 100 uA of off_current, from the leakage of the lvt tail
  device. The tail and its mirror diode are now regular-threshold devices
  (amp-tail-leakage-hot.md): bench amp gives at most 0.03 uA at every crossed corner, and the
  receiver's offstate bench 5.9 uA at fs and 16.1 uA at ff, 85 C, 1.62 V (restart within
  0.114 us, runs of commit 3d7bb31 with the longer off state of that commit). The ff crossing
  is kept as the own row off_current_hot_low, 16.7 uA in the sign-off run of the README.
- amp_headroom is negative at ff and fs, 85 C, 1.62 V (-13.3 and -72.2 mV against 50 mV). The
  PMOS input pair's Vsd equals its Vsg, 0.23 V there, which puts the pair at the knee of its
  output curve: its gm/gds falls from 10 at tt to about 4, and the CMFB pair MC1 keeps only
  8.5 mV at ff. The amplifier's ro falls to 157 ohm and the network's gain to 18.8 dB, and
  every receiver row still holds in the network and in the offstate bench. No
  change that mends it without costing the locked corners was found (amp-tail-leakage-hot.md),
  so the case stands in signoff/pending, and the ff crossing is kept as the own row
  amp_headroom_hot_low of signoff/aldpole.toml.
