* ----------------------------------------------------------------------------
* droop.sp  LO supply droop through the package, steady and at restart
* ----------------------------------------------------------------------------

.include spice/aldpole_lo.spice

.param fclock = 1.8e9
.param tedge  = 40p

* ---- package: 1 nH and 0.1 ohm on each of vddlo and vsslo ------------------------
* The pin ramps over 5 ns: a faster ramp rings the package loop far above the
* supply before the field has settled.
vpin     vddpin 0     pwl(0 0 5n {vdd})
lvddlo   vddpin vddpk 1n
rvddlo   vddpk  vddlo 0.1
lvsslo   0      vsspk 1n
rvsslo   vsspk  vsslo 0.1

xdecap vddlo vsslo aldpole_decap

* ---- analog pair of the mixer's deep n-well and substrate, ideal ----------------
vanalog  vdd    0     {vdd}

* ---- clock at 1.8 GHz, stopped from 35.4 to 55.4 ns ------------------------------
* The enable moves while the reference clock is low, so neither clock gets a
* runt pulse. Stopped, ckp is low and ckn high, as in benches/offstate.sp.
ven      en     0     pwl(0 1 35.43n 1 35.44n 0 55.43n 0 55.44n 1)
vckr     ckr    0     pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
bckp     ckp_source 0 v = v(ckr)*v(en)
bckn     ckn_source 0 v = {vdd} - v(ckr)*v(en)
rckp     ckp_source ckp 50
rckn     ckn_source ckn 50

xlo vddlo vsslo ckp ckn lob0 lob1 lob2 lob3 aldpole_lo

* ---- the final halves in the mixer, every switch terminal at vcm ----------------
* The halves run from vddlo and vsslo; the deep n-well, with the P bodies, sits
* on the analog vdd and the substrate ring on ground, where the chip puts them.
ireplica 0 replica 15u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ecm cm 0 replica 0 1

xmixer rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vddlo vsslo vdd 0 aldpole_mixer
rrfp  cm rfp  5
rrfn  cm rfn  5
rbbip cm bbip 5
rbbin cm bbin 5
rbbqp cm bbqp 5
rbbqn cm bbqn 5

.save v(vddpin) v(vddlo) v(vsslo) v(lob0) i(vpin)

.control
set num_threads=1

* ---- power-up and 30 ns of clock, 20 ns stopped, 20 ns after the restart ---------
tran 2p 75n 0 5p

let supply = -1
meas tran supply find v(vddpin) at=20n
let die  = v(vddlo) - v(vsslo)
let half = 0.5*supply

* the LO must run in both windows, or a quiet supply would pass
let steady_edge  = -1
let restart_edge = -1
meas tran steady_edge  when v(lob0)=$&half fall=5 from=25n
meas tran restart_edge when v(lob0)=$&half fall=5 from=55.4n
let low_steady  = 0
let low_restart = 0
let current     = 0
meas tran low_steady  min die from=25n to=35n
meas tran low_restart min die from=55.4n to=75n
meas tran current     avg i(vpin) from=25n to=35n
if steady_edge lt 25n | steady_edge gt 35n | restart_edge lt 55.4n | restart_edge gt 75n
  echo "droop: the LO does not run in a window"
  quit 1
end
if supply le 0 | low_steady le 0 | low_restart le 0
  echo "droop: a measurement failed"
  quit 1
end

let droop_mv         = 1e3*(supply - low_steady)
let restart_droop_mv = 1e3*(supply - low_restart)
let largest_droop_mv = max(droop_mv, restart_droop_mv)
let lo_current_ma    = -1e3*current
print droop_mv restart_droop_mv largest_droop_mv lo_current_ma
.endc

.end
