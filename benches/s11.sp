* ----------------------------------------------------------------------------
* s11.sp  input reflection at 3 MHz offset, LO at {flo}
* ----------------------------------------------------------------------------

* KLU: s11_db at ss_hot and 0.9 GHz read 0.006 dB from Sparse's, a tenth of the
* margin being 0.156 dB, and the bench ran 1.14 times faster at ss_cold and ss_hot (benches/README.md, section 1)
.options klu

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param vtone = {sqrt(8*50*1e-3*10**(-40/10))}

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* supply and bias
vdd    vdd    0      {vdd}
iib    vdd    ibias  {ibias_dc}

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* -40 dBm at +3 MHz, port current through vsense
vt3    src    0      sin(0 {vtone} {flo+3e6})
rsrc   src    srcr   50
vsense srcr   port   0

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(port) i(vsense)

* 20 ps step: at ss_hot and 0.9 GHz, where S11 is worst, it reads 0.018 dB from a 10 ps
* run, a tenth of the row's margin being 0.15 dB. 0.15 us to settle, then the 0.35 us
* window of the least-squares fit; the 0.15 us settle read 0.022 dB from a 0.25 us one
* at ss_hot and 0.9 GHz
.param tstep = 20e-12
.tran {tstep} 0.5u 0.15u {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(port) i(vsense)
let vport = v(port)
let iport = i(vsense)
wrdata s11.txt vport iport
.endc

.end
