# Retiming gate NMOS too close to its resistor

The first drawing of aldpole_lodiv stood each gate's two pull-down NMOS 1.25 um either side
of the centre of its res_high_po resistor. DRC in `signoff run signoff/aldpole_lodiv.toml
--only drc,lvs,pex` (uncommitted tree of branch div) reported Magic's "Distance from
precision resistor to N+ diffusion < 0.525um (rpm.3 + rpm.6 + nsd.5a)" at eight places, one
beside each NMOS.

Cause: the poly of the resistor was 0.54 um from the N+ diffusion, more than the 0.525 um of
the message, but Magic's full rule builds the check from the masks: the resistor's implant
(rpm), which extends past the poly, must keep its distance from the N+ implant, which extends
past the diffusion.

Fix: every NMOS stands 1.45 um from the centre of the nearest resistor (0.74 um from poly to
diffusion, `resistor_step` in layout/aldpole_lodiv.tcl), on both sides of each gate, and the
cell is DRC clean.
