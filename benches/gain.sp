* ----------------------------------------------------------------------------
* gain.sp  conversion gain, 80 MHz rejection, I/Q, power
* ----------------------------------------------------------------------------

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param flo  = 9e8
.param vtone = {sqrt(8*50*1e-3*10**(-40/10))}

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* supply and bias
vdd    vdd    0      {vdd}
iib    vdd    ibias  {ibias_dc}

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* two -40 dBm tones at +3 and +80 MHz
vt3    src    mid    sin(0 {vtone} {flo+3e6})
vt80   mid    0      sin(0 {vtone} {flo+80e6})
rsrc   src    port   50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

* ---- switch threshold: a replica switch with its source at vcm ------------------
bthrs  thrs   0      v = v(xb.xrx.vcm)
bthrd  thrd   0      v = v(xb.xrx.vcm) + 1m
vthrg  thrg   0      {vdd}
xthr   thrd thrg thrs thrs sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(src) v(outip) v(outin) v(outqp) v(outqn) i(vdd) v(xb.xrx.vcm)
+     v(xb.xrx.xmix.lo0p) v(xb.xrx.xmix.lo1p) v(xb.xrx.xmix.lo2p) v(xb.xrx.xmix.lo3p)
+     v(xb.xrx.bbip) v(xb.xrx.bbin) v(xb.xrx.bbqp) v(xb.xrx.bbqn)
+     v(xb.xrx.xbbi.outp) v(xb.xrx.xbbi.outn) v(xb.xrx.xbbq.outp) v(xb.xrx.xbbq.outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let threshold = v(xb.xrx.vcm) + @m.xthr.msky130_fd_pr__nfet_01v8_lvt[vth]

* 0.255 us to settle, then the 0.345 us window of the least-squares fit, a whole
* number of 7.5 ps steps. 7.5 ps moved gain and rejection by at most 0.02 dB against
* 5 ps at ss_cold and ff_cold; 10 ps moved the rejection at ss_cold by 0.078 dB.
tran 7.5p 0.6u 0.255u 7.5p
meas tran iavg avg i(vdd) from=0.255u to=0.6u
meas tran vsup avg v(vdd) from=0.255u to=0.6u
let power_mw = -iavg*vsup*1e3
echo "power_mw = $&power_mw"

* ---- what separates I from Q: LO pulses at the switch threshold, amplifier common modes ----
* each phase is read at the gate of its switch from rfp
let threshold = op1.threshold
* A phase with no pulse prints no width: the rows judge the tones, and a
* broken LO chain must show there rather than stop the run.
foreach k 0 1 2 3
  let total = 0
  let found = 0
  let mark  = 0.4e-6
  foreach pulse 1 2 3 4 5
    let up   = -1
    let down = -1
    meas tran up when v(xb.xrx.xmix.lo{$k}p)=$&threshold rise=1 td=$&mark
    meas tran down when v(xb.xrx.xmix.lo{$k}p)=$&threshold fall=1 td=$&up
    if up gt mark & down gt up
      let total = total + down - up
      let found = found + 1
      let mark  = down
    end
  end
  if found eq 5
    let width = total/5*1e12
    echo "lo{$k}_ps = $&width"
  else
    echo "gain: lo$k has $&found of 5 pulses above the switch threshold after 0.4 us"
  end
end
let offset = v(xb.xrx.bbip) - v(xb.xrx.bbin)
meas tran offset_i avg offset from=0.255u to=0.6u
let offset = v(xb.xrx.bbqp) - v(xb.xrx.bbqn)
meas tran offset_q avg offset from=0.255u to=0.6u
let sum = (v(xb.xrx.bbip) + v(xb.xrx.bbin))/2
meas tran cm_i avg sum from=0.255u to=0.6u
let sum = (v(xb.xrx.bbqp) + v(xb.xrx.bbqn))/2
meas tran cm_q avg sum from=0.255u to=0.6u
let sum = (v(xb.xrx.xbbi.outp) + v(xb.xrx.xbbi.outn))/2
meas tran ocm_i avg sum from=0.255u to=0.6u
let sum = (v(xb.xrx.xbbq.outp) + v(xb.xrx.xbbq.outn))/2
meas tran ocm_q avg sum from=0.255u to=0.6u
let offset_i_mv = offset_i*1e3
let offset_q_mv = offset_q*1e3
echo "cm_i_v = $&cm_i"
echo "cm_q_v = $&cm_q"
echo "ocm_i_v = $&ocm_i"
echo "ocm_q_v = $&ocm_q"
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
linearize v(src) v(outip) v(outin) v(outqp) v(outqn)
wrdata gain.txt src outip outin outqp outqn
.endc

.end
