* aldpole LO widths and edges for the real-number model
* ----------------------------------------------------------------------------
* model_lo.sp  LO chain into the drawn mixer, widths and edges
* ----------------------------------------------------------------------------
* benches/model.py puts the corner's header, the cells, the levels above them
* and .param v0 (the baseband common mode from benches/model_blocks.sp) ahead
* of this body. The chain has a deck of its own: inside the block deck its
* latches took part in every point of the dc sweeps, each of which needed gmin
* stepping at ss_cold and ff_cold.

.param fclock = 1.8e9
.param tedge  = 40p

* ---- supply, common mode, clocks through 50 ohm ----------------------------------
* the supply ramps up, so the divider starts from a defined state
vsupply vdd    0      pwl(0 0 1n {vdd})
vzero   zero   0      {v0}
vckp    ckp_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
vckn    ckn_source 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
rckp    ckp_source ckp 50
rckn    ckn_source ckn 50

* ---- LO chain with its mixer load, every switch terminal at v0 ---------------------
xlo     vdd 0 ckp ckn lob0 lob1 lob2 lob3 aldpole_lo
xload   lrf lrf lob0 lob1 lob2 lob3 lrf lrf lrf lrf vdd 0 vdd 0 aldpole_mixer
elrf    lrf1   0      vol = 'v(zero)'
rlrf    lrf1   lrf    1

* ---- switch threshold: an on switch finger with its source at v0 -------------------
vgon    gon    0      {vdd}
ethd    thd    0      vol = 'v(zero) + 1m'
eths    ths    0      vol = 'v(zero)'
xthr    thd gon ths ths sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* ---- LO pulse widths at the switch threshold, 10-90% edges ----------------------------
* each phase is read at the gate of its switch from rfp
op
let threshold = v(zero) + @m.xthr.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "threshold = $&threshold" >> scalars.txt
set threshold = "$&threshold"
tran 1p 12.5n 0 5p
let threshold = $threshold
let period = 2/1.8e9
foreach k 0 1 2 3
  let total = 0
  let mark  = 8n
  foreach pulse 1 2 3
    meas tran up when v(xload.lo{$k}p)=$&threshold rise=1 td=$&mark
    meas tran down when v(xload.lo{$k}p)=$&threshold fall=1 td=$&up
    let total = total + down - up
    let mark  = down
  end
  let width = total/3
  echo "width$k = $&width" >> scalars.txt
end
* the drivers swing rail to rail, so an on gate sits at the supply
meas tran supply find v(vdd) at=10n
echo "vgate_on = $&supply" >> scalars.txt
let low  = 0.1*supply
let high = 0.9*supply
* each edge's second crossing is searched after its first
foreach k 0 1 2 3
  meas tran rise_start when v(xload.lo{$k}p)=$&low rise=1 td=8n
  meas tran rise_end when v(xload.lo{$k}p)=$&high rise=1 td=$&rise_start
  meas tran fall_start when v(xload.lo{$k}p)=$&high fall=1 td=8n
  meas tran fall_end when v(xload.lo{$k}p)=$&low fall=1 td=$&fall_start
  let rise_time = rise_end - rise_start
  let fall_time = fall_end - fall_start
  echo "rise$k = $&rise_time" >> scalars.txt
  echo "fall$k = $&fall_time" >> scalars.txt
end
.endc

.end
