# Amplifier headroom at the hot, low-supply crossings

Bench amp on the merged extraction gave amp_headroom = -13.2 mV at ff, 85 C, 1.62 V (own row
amp_headroom_hot_low) and -72.0 mV at fs there (fs_hot_low of benches/crossed.toml), against
50 mV. At fs the CMFB pair MC1 was also below saturation (-29.9 mV).

Cause: through RF the input common mode equals the output common mode, so the PMOS pair's Vsd
equals its Vsg. With the body on tail and lvt devices, that Vsg was 0.21 V at fs, 85 C, less
than the pair's Vdsat plus the 0.1 V swing. The CMFB output eo must also equal the Vgs of the
driver MDR (nfet_01v8, 20/0.5), 0.76 V there, which left MC1 with 0.12 V across it. The mirror
MC3/MC4 sat 52 mV apart (em 0.70 V), and the output common mode fell 8 to 13 mV below vcm.

Fix, in design/aldpole_bbamp.sch and layout/aldpole_bbamp.tcl (commit 16daf2e):

- The well of MP1, MP2 and their dummies is on vdd. The body effect raises the pair's Vsg,
  and with it its Vsd, to 0.33 V at fs, 85 C, 1.62 V. In the layout the ring of each PMOS
  input row is on vdd and is tied at its two upper corners to a vdd bus over the row.
- MDR is 80/0.5 (eight fingers of 10/0.5). Its lower Vgs puts eo at 0.67 V at fs, 85 C.
- MC3/MC4 are 16/2 (four fingers of 4/2 a side). The mirror then sits 26 mV apart at fs,
  85 C, and the output common mode is 2.1 mV below vcm there.

The cell keeps its area (20364 um2). Bench amp's replicas follow the cell: the PMOS input
finger has its body on vdd, and the mirror finger is 4/2.

## Sizings tried

The sizings below were tried in bench amp on copies of the extracted amplifier of commit
afae458, with the netlist edited in place (headroom in mV).

| change | ff_hot_low | fs_hot_low | ss_cold | least at fs_hot_low |
|---|---:|---:|---:|---|
| none | -13.2 | -72.0 | 160.0 | MP1, MP2 |
| body on vdd, MDR 60/0.5 | 76.5 | 31.1 | 107.4 | MC2 |
| body on vdd, MDR 60/0.5, MC3/MC4 16/2 | 86.5 | 43.4 | 112.4 | MC1 |
| body on vdd, MDR 80/0.5, MC3/MC4 16/2 | 104.6 | 54.1 | 110.8 | MP1, MP2 |
| body on vdd, MDR 100/0.5, MC3/MC4 16/2 | 112.6 | 54.1 | 109.7 | MP1, MP2 |

With MDR at 80/0.5 the pair sets the figure at fs again, and a wider driver adds nothing there.
A wider mirror (24/2, with MDR 80/0.5) gave the same figures within 3.5 mV.

## Results

The table below compares the drawn cell before (commit afae458) and after (commit 16daf2e),
from bench amp and bench stab at the locked corners and bench amp at the two crossings, each a
single nominal run.

| corner | headroom_mv before | headroom_mv after | least after | cm_pm_deg before | cm_pm_deg after |
|---|---:|---:|---|---:|---:|
| tt | 212.9 | 316.6 | MC1 | 65.26 | 58.20 |
| ss_cold | 160.0 | 111.0 | MT | 67.50 | 60.24 |
| ss_hot | 192.7 | 265.0 | MT | 67.84 | 59.91 |
| ff_cold | 205.8 | 315.1 | MC1 | 62.31 | 56.21 |
| ff_hot_low | -13.2 | 104.2 | MC1 | | 60.63 |
| fs_hot_low | -72.0 | 54.1 | MP1, MP2 | | 65.42 |

## What it costs

- The tail MT keeps 111.0 mV at ss_cold, against 169.3 mV before, because the pair's larger Vsg
  lifts the tail node. It is now the least margin at ss_cold.
- The common-mode loop loses 6 to 8 degrees at the locked corners (56.2 deg at ff_cold).
- Each amplifier draws 6.76 mA at tt, against 6.61 mA, because the NMOS current no longer falls
  short. That is about 0.5 mW more for the receiver at tt. The power row was not run.
- The offstate bench gives 13.75 uA at ss_hot, 34.79 uA at ff, 85 C, 1.62 V and 18.35 uA at
  fs there. The old amplifier in the same receiver gives 7.25 uA at ss_hot and 31.57 uA at ff,
  85 C, 1.62 V. The bench averages from 0.2 to 0.3 us
  after the bias stops, while the pair's tail and outputs are still falling, and their
  junctions now face the vdd well. A copy of the ss_hot run with a probe in that well gave 3.0 uA an
  amplifier through it in that window, while the amplifier's current was still falling. In bench amp, 2.4 us after the bias
  stops, the amplifier draws 0.07 to 0.11 uA at every corner.

The blocker bench at both crossings, and gain, s11, noise and power at the locked corners, were
not run with this change.
