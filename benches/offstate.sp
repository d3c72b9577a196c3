* ----------------------------------------------------------------------------
* offstate.sp  clock and bias stopped, supply on, then restart
* ----------------------------------------------------------------------------

* KLU: off_ua and restart_us at ss_cold and ss_hot read the same as Sparse's to
* four digits, and the bench ran 1.06 times faster at ss_cold and ss_hot (benches/README.md, section 1)
.options klu

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param flo = 9e8

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* supply; bias on, off at 0.15 us, on again at 0.45 us
vdd    vdd    0      {vdd}
iib    vdd    ibias  pwl(0 {ibias_dc} 0.15u {ibias_dc} 0.151u 0 0.45u 0 0.451u {ibias_dc})

* clock gated with the bias; stopped with ckp low, ckn high
ven    en     0      pwl(0 1 0.15u 1 0.151u 0 0.45u 0 0.451u 1)
vckr   ckr    0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
bckp   ckps   0      v = v(ckr)*v(en)
bckn   ckns   0      v = {vdd} - v(ckr)*v(en)

* quiet 50 ohm port
rsrc   port   0      50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(vdd) i(vdd) v(xb.xrx.xmix.lo0p) v(xb.xrx.xmix.lo1p) v(xb.xrx.xmix.lo2p) v(xb.xrx.xmix.lo3p)
+     v(outip) v(outin) v(outqp) v(outqn)

* the step is set at the worst corner against a tenth of each row's margin
* 40 ps: off_ua and restart_us at ss_hot within 0.1% of a 20 ps run
.param tstep = 40e-12

* 0.75 us: 0.3 us after the enable returns at 0.45 us, against a restart of 0.124 us at
* its worst corner
.tran {tstep} 0.75u 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a restart longer than about 0.3 us leaves no final window and fails the row
run
meas tran ioff avg i(vdd) from=0.35u to=0.45u
let off_ua = -ioff*1e6
echo "off_ua = $&off_ua"
linearize v(vdd) v(xb.xrx.xmix.lo0p) v(xb.xrx.xmix.lo1p) v(xb.xrx.xmix.lo2p) v(xb.xrx.xmix.lo3p) v(outip) v(outin) v(outqp) v(outqn)
let lo0 = v(xb.xrx.xmix.lo0p)
let lo1 = v(xb.xrx.xmix.lo1p)
let lo2 = v(xb.xrx.xmix.lo2p)
let lo3 = v(xb.xrx.xmix.lo3p)
wrdata restart.txt vdd lo0 lo1 lo2 lo3 outip outin outqp outqn
.endc

.end
