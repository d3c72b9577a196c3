# Noise bench lost its resistor probe on the extraction

Once aldpole_fbnet was simulated as its merged extraction, bench noise stopped with "RHS
onoise_r.xbb.xnet.xrfp.rbody invalid" at every corner. The bench checked that the feedback
resistors make noise (the kit's poly resistors must appear in .noise) by naming RF's two
instances, and the extraction renames every device (X0, X1, ...).

Fix: the bench writes every contribution of the noise analysis (`wrdata noise.txt all`), and
measure.noise sums the devices whose contributions are named onoise_r.xnet..., the network's
resistor bodies whatever their names, and fails below 0.5% of the output noise. The figure is
printed as resistor_share: 0.20 to 0.24 of the output noise power at 3 MHz over the four
corners. The bench also instantiates the amplifier and the network apart, joined as in
aldpole_bb, so that the input devices' gate resistance can be put between them for its
estimate (`--at rgate=R`).
