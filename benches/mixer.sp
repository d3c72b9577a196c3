* ----------------------------------------------------------------------------
* mixer.sp  on-switch overdrive, on-resistance and port capacitance
* ----------------------------------------------------------------------------

* supply
vdd    vdd    0      {vdd}

* vcm replica: amplifier input device at its 1.5 uA/um
irep   vdd    vcm    15u
xrep   vcm    vcm    0      0      sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* lo0 on, lo1..lo3 off
vlo0   lo0    0      {vdd}
vlo1   lo1    0      0
vlo2   lo2    0      0
vlo3   lo3    0      0

* ports held at vcm; vrfp carries the dc step and the ac probe
erfp   rfpcm  0      vcm    0      1
vrfp   rfp    rfpcm  dc 0 ac 1
erfn   rfn    0      vcm    0      1
ebbip  bbip   0      vcm    0      1
ebbin  bbin   0      vcm    0      1
ebbqp  bbqp   0      vcm    0      1
ebbqn  bbqn   0      vcm    0      1

xdut   rfp rfn lo0 lo1 lo2 lo3 bbip bbin bbqp bbqn vdd 0 aldpole_mixer

* threshold replica: one 10 um finger of the switch at the on switch's bias,
* body on its source as in the cell's isolated p-wells
ethd   thd    0      vcm    0      1
xthr   thd    lo0    thd    thd    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vcm) v(lo0) i(vrfp)

.control
set num_threads=1

* operating point: vcm and the overdrive of the on switch
op
let vcm_v = v(vcm)
let vov_v = v(lo0) - v(vcm) - @m.xthr.msky130_fd_pr__nfet_01v8_lvt[vth]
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
