# Switch-gate edge slowed by the final halves' wiring

The first drawing of the mixer with its final halves gave lo_edge = 56.75 ps at ss_hot in
bench lo on the capacitance-only extraction, with the driver still a schematic, against
47.8 ps with the mixer's schematic. The gate net lo0p carried 145 fF of wiring (64 fF to vdd,
32 fF to bbip, 19 fF to lob0, 18 fF to vss) and lob0 133 fF.

Halving each group of capacitors in a copy of the run at ss_hot moved the edge by 0.15 ps a
femtofarad for the capacitance between lob and a gate net (the Miller capacitance of the
final half), 0.05 ps a femtofarad for the rest of the gate net and 0.02 ps a femtofarad for
the rest of lob. Two causes stood out:
- The kit draws metal1 over the whole length of every strip. Adjacent drain and source strips
  of the final halves then couple by 0.69 fF a pair (4.5 um strips, 0.41 fF of it metal1), 37 fF
  on the P alone.
- The two output bars ran at the edges of the devices, 0.7 um from the input straps.

Fix: the final halves are drawn without the kit's strip metal. Metal1 and mcon cover the drains
only under the output bar and the sources only under the supply bars, so no two adjacent strips
carry metal1 side by side, and the output bar runs in the middle between the supply bars. The
gate net now carries 104 fF and the Miller capacitance is 8 fF; bench lo gave 54.0 ps at
ss_hot with the driver's schematic and 56.7 ps with the drawn driver (runs of the uncommitted
tree of branch mix).

The switches keep the kit's strip metal. The same cut on them took 100 fF off rfp, but the
kit's diffusion contact is one area in Magic's resistance extraction, so the current of a
strip entered the li at its middle and the bb side read 3.5 ohm instead of 1.1 ohm.
