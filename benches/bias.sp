* aldpole bias block: vcm against its design point, ib_i and ib_q
* ----------------------------------------------------------------------------
* bias.sp  vcm against the replica's design point and the two mirror outputs
* ----------------------------------------------------------------------------

* ---- supply and reference -----------------------------------------------------
* ibias comes from a PMOS mirror on vdd, as from the SoC's bias generator
vdd    vdd    0      {vdd}
iref   ref    0      20u
xsrcd  ref    ref    vdd    vdd    sky130_fd_pr__pfet_01v8 L=4 W=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xsrc   src    ref    vdd    vdd    sky130_fd_pr__pfet_01v8 L=4 W=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vmb    src    ibias  0

xdut   vdd 0 ibias ib_i ib_q vcm aldpole_bias

* ---- loads --------------------------------------------------------------------
* each output lands on a diode like the amplifier's MB (10/1 on vdd)
vmi    loadi  ib_i   0
vmq    loadq  ib_q   0
xloadi loadi  loadi  vdd    vdd    sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xloadq loadq  loadq  vdd    vdd    sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* ---- design point -------------------------------------------------------------
* one 10/0.3 input finger of the amplifier at its share of 3.33 mA a side
* (200 fingers), diode-connected: Vgs = Vds as for MN1 in its loop
idp    vdd    dp     {3.3333m/200}
xdp    dp     dp     0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1
+      ad=1.45 as=1.45 pd=10.29 ps=10.29 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vcm) v(dp) i(vmb) i(vmi) i(vmq)
op

let vcm_v     = v(vcm)
let design_v  = v(dp)
let offset_mv = (vcm_v - design_v)*1000
let ibias_ua  = i(vmb)*1e6
let ib_i_ua   = i(vmi)*1e6
let ib_q_ua   = i(vmq)*1e6

* a failed operating point leaves the mirrors off: refuse it
if vcm_v < 0.3 or vcm_v > 1.0 or ib_i_ua < 5 or ib_q_ua < 5
  echo "bias: no operating point, vcm $&vcm_v V, ib_i $&ib_i_ua uA, ib_q $&ib_q_ua uA"
  quit 1
end

print vcm_v design_v offset_mv ibias_ua ib_i_ua ib_q_ua
.endc
.end
