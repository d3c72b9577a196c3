* ----------------------------------------------------------------------------
* blocker.sp  3 MHz gain drop under a 0 dBm blocker at +80 MHz
* ----------------------------------------------------------------------------

* KLU: drop_db at ss_cold read the same to 1e-6 dB as Sparse's, and the
* bench ran 1.09 times faster at ss_cold and ss_hot (benches/README.md, section 1)
.options klu

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param flo     = 9e8
.param vtone   = {sqrt(8*50*1e-3*10**(-40/10))}
.param vblock  = 0

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* supply and bias
vdd    vdd    0      {vdd}
iib    vdd    ibias  {ibias_dc}

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* wanted tone at +3 MHz, blocker at +80 MHz
vt3    src    mid    sin(0 {vtone} {flo+3e6})
vblk   mid    0      sin(0 {vblock} {flo+80e6})
rsrc   src    port   50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(src) v(outip) v(outin) v(outqp) v(outqn) v(xb.rfp) v(xb.rfn)
+ v(xb.xrx.xbbi.outp) v(xb.xrx.xbbi.outn) v(xb.xrx.xbbq.outp) v(xb.xrx.xbbq.outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small signal alone; 0.25 us to settle, then the 0.35 us window of the fit. At
* ss_cold drop_db read 0.4915 dB with a 16 ps step, 0.5043 dB with 12.5 ps and
* 0.5161 dB with 20 ps, and 12.5 ps read 0.017 dB above 10 ps, all within a tenth
* of the row's 0.496 dB margin there; 16 ps took 409 s against 478 s for 12.5 ps,
* side by side on one machine. That was before the RF pins' pad ring; ss_hot is now
* the worst corner, and the step has not been checked there.
tran 16p 0.6u 0.25u 16p
linearize v(src) v(outip) v(outin) v(outqp) v(outqn) v(xb.rfp) v(xb.rfn) v(xb.xrx.xbbi.outp) v(xb.xrx.xbbi.outn) v(xb.xrx.xbbq.outp) v(xb.xrx.xbbq.outn)
let rfp = v(xb.rfp)
let rfn = v(xb.rfn)
let ampip = v(xb.xrx.xbbi.outp)
let ampin = v(xb.xrx.xbbi.outn)
let ampqp = v(xb.xrx.xbbq.outp)
let ampqn = v(xb.xrx.xbbq.outn)
wrdata small.txt src outip outin outqp outqn rfp rfn ampip ampin ampqp ampqn

* with the 0 dBm blocker, sqrt(8 R P) peak
alterparam vblock = 0.632456
reset
tran 16p 0.6u 0.25u 16p
linearize v(src) v(outip) v(outin) v(outqp) v(outqn) v(xb.rfp) v(xb.rfn) v(xb.xrx.xbbi.outp) v(xb.xrx.xbbi.outn) v(xb.xrx.xbbq.outp) v(xb.xrx.xbbq.outn)
let rfp = v(xb.rfp)
let rfn = v(xb.rfn)
let ampip = v(xb.xrx.xbbi.outp)
let ampin = v(xb.xrx.xbbi.outn)
let ampqp = v(xb.xrx.xbbq.outp)
let ampqn = v(xb.xrx.xbbq.outn)
wrdata blocked.txt src outip outin outqp outqn rfp rfn ampip ampin ampqp ampqn
.endc

.end
