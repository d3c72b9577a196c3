* ----------------------------------------------------------------------------
* mixer.sp  on-switch overdrive, on-resistance and port capacitance
* ----------------------------------------------------------------------------

* supply
vdd    vdd    0      {vdd}

* vcm replica: amplifier input device at its 1.5 uA/um
irep   vdd    vcm    15u
xrep   vcm    vcm    0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* lo0 on, lo1..lo3 off: the drivers' outputs are active low
vlob0  lob0   0      0
vlob1  lob1   0      {vdd}
vlob2  lob2   0      {vdd}
vlob3  lob3   0      {vdd}

* ports held at vcm; vrfp carries the dc step and the ac probe
erfp   rfpcm  0      vcm    0      1
vrfp   rfp    rfpcm  dc 0 ac 1
erfn   rfn    0      vcm    0      1
ebbip  bbip   0      vcm    0      1
ebbin  bbin   0      vcm    0      1
ebbqp  bbqp   0      vcm    0      1
ebbqn  bbqn   0      vcm    0      1

xdut   rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vdd 0 vdd 0 aldpole_mixer

* threshold replica: one 5 um finger of the switch at the on switch's bias,
* body on its source as in the cell's isolated p-wells; its gate is at vdd, as
* the final half holds lo0p
ethd   thd    0      vcm    0      1
xthr   thd    vdd    thd    thd    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+      ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vcm) v(xdut.lo0p) i(vrfp)

.control
set num_threads=1

* operating point: vcm and the overdrive of the on switch
op
let vcm_v = v(vcm)
let vov_v = v(xdut.lo0p) - v(vcm) - @m.xthr.msky130_fd_pr__nfet_01v8_lvt[vth]
if vcm_v < 0.3 or vcm_v > 1.0
  echo "error: vcm out of range: $&vcm_v V"
  quit 1
end
if vov_v < -1.5 or vov_v > 1.5
  echo "error: switch overdrive out of range: $&vov_v V"
  quit 1
end
echo "vcm_v = $&vcm_v"
echo "vov_v = $&vov_v"

* on-resistance: slope of the rfp current over +-1 mV, rfp to bbip on lo0
dc vrfp -1m 1m 1m
let irfp = -i(vrfp)
let ron_ohm = 2m/(irfp[2] - irfp[0])
if ron_ohm <= 0 or ron_ohm > 1k
  echo "error: on-resistance out of range: $&ron_ohm ohm"
  quit 1
end
echo "ron_ohm = $&ron_ohm"

* port capacitance at 900 MHz; the baseband side is an ac ground as in operation
ac lin 1 900meg 900meg
let yrfp = -i(vrfp)
let cport_pf = imag(yrfp)/(2*pi*900e6)*1e12
if cport_pf <= 0 or cport_pf > 10
  echo "error: port capacitance out of range: $&cport_pf pF"
  quit 1
end
echo "cport_pf = $&cport_pf"
.endc

.end
