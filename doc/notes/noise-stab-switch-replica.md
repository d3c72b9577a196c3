# Switch resistance and port capacitance of the time-invariant benches

The noise and stab benches took the switch resistance from a kit device of the switch's size,
whose only series resistance is its diffusion, and the port capacitance as a fixed 0.85 pF
read once from the mixer bench. With 240 um switches and the lumped contact and wiring
resistance of the drawn mixer, both were low: the drawn path reads 10.33 ohm at ss_hot, where the mixer bench reads
8.05 ohm on the merged extraction without the lumped resistance, and the port 1.00 pF against
0.85 pF. The noise figure
estimate at ss_hot read 5.18 dB with the kit device and 5.51 dB with the drawn path (`signoff
sim signoff/aldpole.toml noise`, uncommitted trees before and after this change).

Fix: each bench holds a copy of aldpole_mixer from the same extraction as the receiver, with
lo0 on and 2 mV across rfp to bbip, and takes Rsw from its slope and cport from an ac run at
the LO frequency. The copy sits apart from the network, so it adds neither signal nor noise.
