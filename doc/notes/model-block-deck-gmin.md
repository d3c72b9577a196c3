# Model bench's block deck slowed by gmin stepping

Once the final halves of the LO drivers moved into the drawn mixer and the LO chain was drawn,
the model bench's block deck (amplifier, mixer and LO chain in one deck) took about 2 minutes
at tt and the whole bench 5.8 minutes (`signoff sim signoff/aldpole.toml model --corner tt`,
branch mix), against about 30 s for the block deck before. The sign-off runs it at four
corners, and four more times under the c1_double fault.

Cause: every point of a dc sweep solves the whole deck. With the divider's latches, the
drivers and four mixers of 24 devices each in the same deck, the operating point of each
point of the switch and amplifier sweeps needed gmin stepping at ss_cold and ff_cold under the
sign-off's ngspice settings, instead of continuing from the point before.

Fix: the block deck keeps the amplifier and the network (benches/model_blocks.sp); the switch
sweep and the mixer capacitances run in benches/model_mixer.sp, which holds only the mixers it
measures, and the LO widths and edges in benches/model_lo.sp. benches/model.py passes each
deck the common mode v0 that the block deck finds. The bench's run time in the sign-off is in
benches/README.md, section 1; no side-by-side run of the single deck against the split decks
on the same cells was made.
