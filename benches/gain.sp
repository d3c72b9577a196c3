* ----------------------------------------------------------------------------
* gain.sp  conversion gain, 80 MHz rejection, I/Q, power
* ----------------------------------------------------------------------------

.include spice/aldpole_lo.spice
.include spice/aldpole_bb.spice
.include spice/aldpole_rx.spice
.include benches/rx_bench.spice

.param flo  = 9e8
.param vtone = {sqrt(8*50*1e-3*10**(-40/10))}

* supply and bias
vdd    vdd    0      {vdd}
iib    vdd    ibias  20u

* clock at 2 flo, 40 ps edges
vckp   ckps   0      pulse(0 {vdd} {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})
vckn   ckns   0      pulse({vdd} 0 {0.25/flo} 40p 40p {0.25/flo-40p} {0.5/flo})

* two -40 dBm tones at +3 and +80 MHz
vt3    src    mid    sin(0 {vtone} {flo+3e6})
vt80   mid    0      sin(0 {vtone} {flo+80e6})
rsrc   src    port   50

xb     vdd port ckps ckns ibias outip outin outqp outqn rx_bench

.save v(vdd) v(src) v(outip) v(outin) v(outqp) v(outqn) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1.3u 0.3u 5p
meas tran iavg avg i(vdd) from=0.3u to=1.3u
meas tran vsup avg v(vdd) from=0.3u to=1.3u
let power_mw = -iavg*vsup*1e3
echo "power_mw = $&power_mw"
linearize v(src) v(outip) v(outin) v(outqp) v(outqn)
wrdata gain.txt src outip outin outqp outqn
.endc

.end
