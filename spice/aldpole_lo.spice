* ----------------------------------------------------------------------------
* aldpole_lo.spice  LO chain: divider and four switch drivers
* ----------------------------------------------------------------------------

.subckt aldpole_lo vdd vss ckp ckn lo0 lo1 lo2 lo3

* divide-by-two and 25% gating
xdivider vdd vss ckp ckn phase0 phase1 phase2 phase3 aldpole_lodiv

* one driver per phase
xdriver0 vdd vss phase0 lo0 aldpole_lodrv
xdriver1 vdd vss phase1 lo1 aldpole_lodrv
xdriver2 vdd vss phase2 lo2 aldpole_lodrv
xdriver3 vdd vss phase3 lo3 aldpole_lodrv

.ends aldpole_lo
