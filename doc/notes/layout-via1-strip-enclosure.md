# via.5a errors on the vias over the kit's strips

Signoff's DRC of the drawn driver, and of the mixer once its comb was redrawn, reported
Magic's 'Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)' at the via1
over the kit's source and drain strips. The first mixer drawing had passed with the same vias.

Cause: the check reads the GDS back, where each via1 is rebuilt as its cuts plus 0.055 um. The
kit's strip metal1 is 0.23 um wide, narrower than the rebuilt 0.26 um via, so only the
drawn via's own metal1 encloses it in the strip's direction. Where the cut array filled the
drawn via to within 0.03 um of its ends, as with three cuts in 0.96 um, that was too little.
The old comb's bars held two cuts in 0.70 um, with 0.06 um to spare.

Fix: metal1 is 0.29 um wide under every via1 on a strip, over the whole bar (proc
`strip_vias` in both layout scripts).
