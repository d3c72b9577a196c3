* aldpole amplifier operating point, off state and return of the bias
* ----------------------------------------------------------------------------
* amp.sp  amplifier operating point, headroom and off state
* ----------------------------------------------------------------------------

.include spice/aldpole_bb.spice

* ---- supplies and bias ------------------------------------------------------
* the amplifier and the bias block have their own sources, so idd is the
* amplifier's alone; ib_q sinks from a source of its own
vamp   vdda  0  {vdd}
vbias  vddb  0  {vdd}
vibq   ib_q  0  {vdd}
ibias  vddb  ibias  pwl(0 20u 1u 20u 1.1u 0 4u 0 4.1u 20u)

xbias  vddb 0 ibias ib_i ib_q vcm aldpole_bias
xbb    vdda 0 bbip bbin outip outin vcm ib_i aldpole_bb

* ---- receiver output load ---------------------------------------------------
cloadp outip 0 1p
cloadn outin 0 1p
rload  outip outin 10k

.control
set num_threads=1
save v(vcm) v(xbb.outp) v(xbb.outn) i(vamp) i(vbias) i(vibq)
op

* ---- operating point ---------------------------------------------------------
let vcm_v   = v(vcm)
let vocm_v  = (v(xbb.outp) + v(xbb.outn))/2
let idd_ma  = -i(vamp)*1000
let gmn     = @m.xbb.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp     = @m.xbb.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gdsn    = @m.xbb.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gdsp    = @m.xbb.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let rsense  = @r.xbb.xamp.xrs1.rbody[resistance] + @r.xbb.xamp.xrs1.rhead[resistance]
let gm_ms   = (gmn + gmp)*1000
* a side: both input drains and the CM sense resistor, whose far end is
* a virtual ground for a differential signal
let ro_ohm  = 1/(gdsn + gdsp + 1/rsense)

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
echo "device                    vgs      vds    vdsat      id     margin"
let headroom = 1
foreach dev xbb.xamp.xmn1 xbb.xamp.xmn2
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
foreach dev xbb.xamp.xmp1 xbb.xamp.xmp2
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
foreach dev xbb.xamp.xmt xbb.xamp.xmd xbb.xamp.xmc1 xbb.xamp.xmc2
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
foreach dev xbb.xamp.xmc0 xbb.xamp.xmb xbias.xmbp xbias.xmbr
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
foreach dev xbb.xamp.xmdr xbb.xamp.xmc3 xbb.xamp.xmc4 xbias.xmb0 xbias.xmbi xbias.xmbq xbias.xmbv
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
foreach dev xbias.xmrep
  let vg = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs])
  let vd = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vs = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let id = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  let mg = vd - vs
  echo "$dev $&vg $&vd $&vs $&id $&mg"
  if mg < headroom
    let headroom = mg
  end
end
let headroom_mv = headroom*1000
let tail_vds_v  = abs(@m.xbb.xamp.xmt.msky130_fd_pr__pfet_01v8_lvt[vds])
let bias_ma     = -i(vbias)*1000

print headroom_mv gm_ms ro_ohm idd_ma vcm_v vocm_v tail_vds_v bias_ma

* ---- off state and return -----------------------------------------------------
* ibias falls to 0 at 1.1 us and comes back at 4.1 us; the supply current
* is averaged over the last 0.5 us of each state (samples every 5 ns)
tran 5n 6u
let isupply = -i(vamp) - i(vbias) - i(vibq)
let vocm_t  = (v(xbb.outp) + v(xbb.outn))/2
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
