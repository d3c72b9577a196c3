# Benches

Each bench is a plain ngspice deck run by `signoff sim signoff/aldpole.toml BENCH --corner CORNER`.
The CPU time at tt is recorded for every bench, with the run that gave it.

## 1. CPU time at tt

The table below gives the time of one run at tt, on one thread.

| bench | analyses | CPU at tt (one thread) |
|---|---|---|
| gain | tran 1.3 us, 5 ps step, whole receiver | 5.8 min |
| blocker | two tran 1.3 us, 5 ps step, whole receiver | 8.3 min |
| s11, flo 0.9 GHz | tran 1.3 us, 5 ps step, whole receiver | 4.2 min |
| s11, flo 0.4 GHz | tran 1.3 us, 10 ps step, whole receiver | 2.4 min |
| startup | tran 2.5 us, 20 ps step, whole receiver | 4.3 min |
| offstate | tran 4 us, 20 ps step, whole receiver | 5.8 min |
| noise | op, noise at 3 MHz, time-invariant network | 0.4 s |
| stab | op, two ac sweeps (Tian), one rs | 0.3 s |
| amp | op, dc | 0.4 s |
| lodiv | tran, clock sweep 1.6 to 5 GHz | 14.5 s |
| lo | tran 30 ns | 3.0 s |
| mixer | op, dc (3 points), ac (1 point) | 0.16 s (1.4 s with signoff) |

The whole-receiver times are the `time` of one `signoff sim signoff/aldpole.toml BENCH --corner tt`
while three other ngspice runs shared the machine; the others are ngspice's own user time. No
bench exceeds 10 minutes at one corner.

## 2. mixer

The mixer alone, with lo0 at {vdd} and lo1 to lo3 at 0 V. The RF and baseband ports are held at
vcm, which a diode-connected nfet_01v8_lvt replica (10/0.3 um at 15 uA, the amplifier input's
current density) sets in the bench. The on switch is xm1 (rfp to bbip).

| figure | meaning |
|---|---|
| vcm_v | replica output, the common mode of every switch terminal |
| vov_v | Vgs - Vth of xm1 at Vds = 0, Vth with its body bias from the operating point |
| ron_ohm | slope of the rfp current over +-1 mV of rfp, through xm1 |
| cport_pf | capacitance from rfp to ground at 900 MHz, wire load included, baseband nodes an ac ground |

The figures below come from `signoff sim signoff/aldpole.toml mixer` at each corner, schematic
with estimated wire loads (20 fingers of 10 um a switch).

| corner | vcm_v | vov_v | ron_ohm | cport_pf |
|---|---|---|---|---|
| tt | 0.563 | 0.594 | 6.58 | 0.514 |
| ss_cold | 0.616 | 0.260 | 10.66 | 0.498 |
| ss_hot | 0.560 | 0.427 | 11.95 | 0.557 |
| ff_cold | 0.562 | 0.783 | 4.30 | 0.446 |

The architecture's switch overdrive of at least 0.3 V at ss_cold is not met (0.26 V), and the on-resistance
is 6.6 ohm at tt against the 5 ohm budget. Both are described in doc/notes/.
