# Metal1 islands at the first stage's bare gate ends

With the first stage's gates contacted at their inner ends only, Magic's full rules found 15
metal1 minimum-area errors (met1.6) at the outer ends of the first stage's P and N
(uncommitted tree of branch drv2).

Cause: at L = 0.15 um the kit contacts every other finger at the upper end and the rest at the
lower end. With viagate set, it puts an mcon and a metal1 pad under 0.083 um2 on each of these
contacts. The bar that had joined the pads at the outer ends was gone.

Fix: the devices are drawn with viagate 0, since gate_contacts puts a contact and an mcon on
every finger wherever a bar is drawn. The bare ends keep only the kit's poly and li pads, and
the cell is clean in Magic's full rules and in `signoff run signoff/aldpole_lodrv.toml`.
