* aldpole amplifier operating point, headroom and off state
* ----------------------------------------------------------------------------
* amp.sp  amplifier operating point, headroom and off state
* ----------------------------------------------------------------------------

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* ---- supplies and bias ------------------------------------------------------
* the vcm replica has its own supply, so idd is the amplifier's alone; ib and
* the replica's current stop at 1.1 us and return at 4.1 us
vamp   vdd    0      {vdd}
vrep   vddr   0      {vdd}
iib    ib     0      pwl(0 {ibias_dc/2} 1u {ibias_dc/2} 1.1u 0 4u 0 4.1u {ibias_dc/2})
irep   vddr   vcm    pwl(0 {ibias_dc*10/3} 1u {ibias_dc*10/3} 1.1u 0 4u 0 4.1u {ibias_dc*10/3})

* vcm: the bias block's replica, four 10/0.3 input fingers at 66.7 uA with 20 uA
* into ibias (1.67 uA/um)
xrep   vcm    vcm    0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1
+      ad=1.45 as=1.45 pd=10.29 ps=10.29 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=4 m=4

* CM loop closed at the cell's ports
xamp   vdd 0 inp inn outp outn vcm ib cm cm aldpole_bbamp

* ---- feedback and load ------------------------------------------------------
* RF as in aldpole_fbnet, with the network's capacitors, attenuator and output
* pole, then the receiver's output load
xrfp   inp    outp   0      sky130_fd_pr__res_high_po W=2.85 L=9.26 mult=1 m=1
xrfn   inn    outn   0      sky130_fd_pr__res_high_po W=2.85 L=9.26 mult=1 m=1
xc1p   inp    outp          sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=32 m=32
xc1n   inn    outn          sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=32 m=32
xra1p  ap     outp   0      sky130_fd_pr__res_high_po W=5.73 L=7.53 mult=2 m=2
xra1n  an     outn   0      sky130_fd_pr__res_high_po W=5.73 L=7.53 mult=2 m=2
xra2   an     ap     0      sky130_fd_pr__res_high_po W=5.73 L=7.53 mult=1 m=1
xc2p   inp    an            sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=47 m=47
xc2n   inn    ap            sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=47 m=47
xca    ap     an            sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
xrop   yp     outp   0      sky130_fd_pr__res_high_po W=5.73 L=7.53 mult=2 m=2
xron   yn     outn   0      sky130_fd_pr__res_high_po W=5.73 L=7.53 mult=2 m=2
xco    yp     yn            sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=7 m=7
cloadp yp     0      1p
cloadn yn     0      1p
rload  yp     yn     10k

* ---- replicas ---------------------------------------------------------------
* One finger of each saturated device, its terminals copied from the cell's
* nets through buffers so that no replica current reaches the amplifier.
* tail, pg, eo, cs and em are labelled in the layout. The PMOS inputs' body
* is vdd, as in the cell.
ecvdd  c_vdd  0  vdd       0  1
ecinp  c_inp  0  inp       0  1
ecinn  c_inn  0  inn       0  1
ecoutp c_outp 0  outp      0  1
ecoutn c_outn 0  outn      0  1
ecvcm  c_vcm  0  vcm       0  1
eccm   c_cm   0  cm        0  1
ecib   c_ib   0  ib        0  1
ectail c_tail 0  xamp.tail 0  1
ecpg   c_pg   0  xamp.pg   0  1
eceo   c_eo   0  xamp.eo   0  1
eccs   c_cs   0  xamp.cs   0  1
ecem   c_em   0  xamp.em   0  1

.param ad10=2.9  pd10=20.58 ad4=1.16 pd4=8.58
xrmn1  c_outp c_inp  0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3  W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmn2  c_outn c_inn  0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3  W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmp1  c_outp c_inp  c_tail c_vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmp2  c_outn c_inn  c_tail c_vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmt   c_tail c_pg   c_vdd  c_vdd  sky130_fd_pr__pfet_01v8     L=0.5  W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmd   c_pg   c_pg   c_vdd  c_vdd  sky130_fd_pr__pfet_01v8     L=0.5  W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmc1  c_eo   c_cm   c_cs   c_cs   sky130_fd_pr__pfet_01v8_lvt L=1    W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmc2  c_em   c_vcm  c_cs   c_cs   sky130_fd_pr__pfet_01v8_lvt L=1    W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmc0  c_cs   c_ib   c_vdd  c_vdd  sky130_fd_pr__pfet_01v8     L=1    W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmb   c_ib   c_ib   c_vdd  c_vdd  sky130_fd_pr__pfet_01v8     L=1    W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmdr  c_pg   c_eo   0      0      sky130_fd_pr__nfet_01v8     L=0.5  W=10 nf=1
+      ad={ad10} as={ad10} pd={pd10} ps={pd10} nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrmc3  c_em   c_em   0      0      sky130_fd_pr__nfet_01v8     L=2    W=4  nf=1
+      ad={ad4} as={ad4} pd={pd4} ps={pd4} nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrmc4  c_eo   c_em   0      0      sky130_fd_pr__nfet_01v8     L=2    W=4  nf=1
+      ad={ad4} as={ad4} pd={pd4} ps={pd4} nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrrs   c_outp c_cm   0      sky130_fd_pr__res_high_po W=0.35 L=19.1 mult=1 m=1

.control
set num_threads=1
save v(vdd) v(vcm) v(outp) v(outn) v(xamp.tail) i(vamp) i(vrep)
op

* ---- operating point ---------------------------------------------------------
* the input devices have 200 fingers a side
let fingers = 200
let vcm_v   = v(vcm)
let vocm_v  = (v(outp) + v(outn))/2
let idd_ma  = -i(vamp)*1000
let gmn     = fingers*@m.xrmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp     = fingers*@m.xrmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gdsn    = fingers*@m.xrmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gdsp    = fingers*@m.xrmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let rsense  = @r.xrrs.rbody[resistance] + @r.xrrs.rhead[resistance]
let gm_ms   = (gmn + gmp)*1000
* a side: both input drains and the CM sense resistor, whose far end is
* a virtual ground for a differential signal
let ro_ohm  = 1/(gdsn + gdsp + 1/rsense)
let tail_vds_v = v(vdd) - v(xamp.tail)

* an operating point that fell back to a transient one leaves the
* amplifier off: refuse it
if vocm_v < 0.3 or vocm_v > 1.0 or idd_ma < 1
  echo "amp: no operating point, vocm $&vocm_v V, idd $&idd_ma mA"
  quit 1
end

* ---- headroom: Vds - Vdsat of every device that must be saturated -------------
* a drain on outp or outn must also take the output swing: the residue
* of the 0 dBm blocker at 80 MHz, 0.1 V peak a side. MPU, MDET, MWK1, MWK2,
* MIP, MIN and MCL are off-state switches and pull-ups, left out
let swing = 0.1
echo "replica    vgs      vds    vdsat      id     margin"
let headroom = 1
foreach dev xrmn1 xrmn2
  let vg = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  let mg = vd - vs - swing
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
foreach dev xrmp1 xrmp2
  let vg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  let mg = vd - vs - swing
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
foreach dev xrmc1 xrmc2
  let vg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  let mg = vd - vs
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
foreach dev xrmt xrmd xrmc0 xrmb
  let vg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[id])
  let mg = vd - vs
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
foreach dev xrmdr xrmc3 xrmc4
  let vg = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[id])
  let mg = vd - vs
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
let headroom_mv = headroom*1000

print headroom_mv gm_ms ro_ohm idd_ma vcm_v vocm_v tail_vds_v

* ---- off state and return -----------------------------------------------------
* the supply current is averaged over the last 0.5 us of each state
* (samples every 5 ns)
tran 5n 6u
let isupply = -i(vamp) - i(vrep)
let vocm_t  = (v(outp) + v(outn))/2
linearize isupply vocm_t
let off_ua  = mean(isupply[700,799])*1e6
let on_ma   = mean(isupply[1100,1199])*1000
let back_mv = abs(vocm_t[1200] - op1.vocm_v)*1000
if on_ma < 1
  echo "amp: the amplifier did not come back, $&on_ma mA"
  quit 1
end
print off_ua on_ma back_mv
.endc
.end
