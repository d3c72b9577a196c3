* aldpole divider escape from its false mode
* ----------------------------------------------------------------------------
* lodiv_start.sp  divider started in its false mode, real loads
* ----------------------------------------------------------------------------

.param fclock = 1.8e9
.param tedge  = 40p

* ---- supply, clocks through 50 ohm -------------------------------------------
vsupply  vdd 0 {vdd}
vground  vss 0 0
vckp     ckp_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
vckn     ckn_source 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
rckp     ckp_source ckp 50
rckn     ckn_source ckn 50

xdivider vdd vss ckp ckn phase0 phase1 phase2 phase3 aldpole_lodiv

* ---- loads: the four drivers on the mixer's switch gates ----------------------
.include benches/lodiv_load.spice
xload    vdd vss phase0 phase1 phase2 phase3 lodiv_load

* ---- the false mode: i = ib high, q = qb low -----------------------------------
.ic v(xdivider.i)={vdd} v(xdivider.ib)={vdd} v(xdivider.q)=0 v(xdivider.qb)=0

.save v(vdd) v(xdivider.i) v(xdivider.ib) v(xdivider.q) v(xdivider.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 24 LO periods from the forced state
tran 1p 26.7n 0 5p
linearize v(vdd) v(xdivider.i) v(xdivider.ib) v(xdivider.q) v(xdivider.qb)
let supply = v(vdd)
let ipos = v(xdivider.i)
let ineg = v(xdivider.ib)
let qpos = v(xdivider.q)
let qneg = v(xdivider.qb)
wrdata start.txt supply ipos ineg qpos qneg
.endc

.end
