# Capacitor rows too far from a substrate tap

The first drawing of aldpole_decap had a p+ ring round the field and no tap inside it. LVS
matched, but Magic's full rules reported 2808 errors 'N-diff distance to P-tap must be <
15.0um (LU.2)' (`signoff run signoff/aldpole_decap.toml --only drc,lvs,pex`, uncommitted tree
of branch sup).

Cause: the rows are 293 um long and the field about 300 um tall, so the diffusion in the
middle lay more than 100 um from the ring.

Fix: the rows are drawn in pairs that share their inner gate bar, and a p+ stripe with its
li runs between pairs into the ring on both sides, so no diffusion lies more than 11 um from
a tap. The pairs sit 1.4 um further apart to make room for it.
