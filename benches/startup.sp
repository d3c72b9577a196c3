* ----------------------------------------------------------------------------
* startup.sp  power-up to settled LO and output common modes
* ----------------------------------------------------------------------------

* KLU: settle_us at ss_cold read 0.5 ps from Sparse's, and the
* bench ran 1.24 times faster at ss_cold and ss_hot (benches/README.md, section 1)
.options klu

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param flo = 9e8

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* supply and bias ramp in 100 ns
vdd    vdd    0      pwl(0 0 100n {vdd})
iib    vdd    ibias  pwl(0 0 100n {ibias_dc})

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* quiet 50 ohm port
rsrc   port   0      50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(vdd) v(xb.xrx.xmix.lo0p) v(xb.xrx.xmix.lo1p) v(xb.xrx.xmix.lo2p) v(xb.xrx.xmix.lo3p)
+     v(outip) v(outin) v(outqp) v(outqn)

* the step is set at the worst corner against a tenth of each row's margin
* 40 ps: settle_us at ss_cold moved by 0.02 ns against 20 ps
.param tstep = 40e-12

* 0.35 us: settle_us reads 0.096 us at its worst corner, so 0.25 us of the 0.5 us run
* only followed the settled outputs
.tran {tstep} 0.35u 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a start-up longer than about 0.3 us leaves no final window and fails the row
run
linearize
let lo0 = v(xb.xrx.xmix.lo0p)
let lo1 = v(xb.xrx.xmix.lo1p)
let lo2 = v(xb.xrx.xmix.lo2p)
let lo3 = v(xb.xrx.xmix.lo3p)
wrdata startup.txt vdd lo0 lo1 lo2 lo3 outip outin outqp outqn
.endc

.end
