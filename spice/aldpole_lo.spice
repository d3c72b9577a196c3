* ----------------------------------------------------------------------------
* aldpole_lo.spice  LO chain: divider and four phase drivers
* ----------------------------------------------------------------------------

* lob0..lob3 are active low. Each drives the two final halves of its phase,
* which sit in aldpole_mixer against their switches.
.subckt aldpole_lo vdd vss ckp ckn lob0 lob1 lob2 lob3

* divide-by-two and 25% gating, pb0..pb3 active low
xdivider vdd vss ckp ckn pb0 pb1 pb2 pb3 aldpole_lodiv

* one driver per phase
xdriver0 vdd vss pb0 lob0 aldpole_lodrv
xdriver1 vdd vss pb1 lob1 aldpole_lodrv
xdriver2 vdd vss pb2 lob2 aldpole_lodrv
xdriver3 vdd vss pb3 lob3 aldpole_lodrv

.ends aldpole_lo
