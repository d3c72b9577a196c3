* ----------------------------------------------------------------------------
* model_gain.sp  transistor gain at 3 MHz, the model's reference
* ----------------------------------------------------------------------------
* benches/model.py puts the corner's header, the cells, the levels above them
* and benches/rx_bench.spice ahead of this body.

* KLU: transistor_gain_db at ss_hot read 0.014 dB from Sparse's, a tenth of
* model_agreement's margin being 0.076 dB; the model bench ran 1.12 times
* faster at ss_cold and ss_hot (benches/README.md, section 1)
.options klu

.param flo   = 9e8
.param vtone = {sqrt(8*50*1e-3*10**(-40/10))}

* supply and bias
vdd    vdd    0      {vdd}
iib    vdd    ibias  20u

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* one -40 dBm tone at +3 MHz
vt3    src    0      sin(0 {vtone} {flo+3e6})
rsrc   src    port   50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(src) v(outip) v(outin)

* 0.2 us to settle, then a 0.345 us window; the settle read within 0.025 dB of a
* 0.255 us one at ss_cold
.param tstep = 20e-12
.tran {tstep} 0.545u 0.2u {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The single tone
* allows a 20 ps step, which moved gain by 0.030 dB against 10 ps at ff_cold,
* under a tenth of model_agreement's 0.74 dB margin.
run
linearize v(src) v(outip) v(outin)
wrdata gain.txt src outip outin
.endc

.end
