* ----------------------------------------------------------------------------
* fbnet.sp  capacitor ratio and attenuator gain of the feedback network
* ----------------------------------------------------------------------------

* common mode
vdd    vdd    0      {vdd}
ecm    cm     0      vdd    0      0.5

* copy a: outp driven, inputs and outn held at the common mode
vaip   aip    cm     dc 0 ac 0
vain   ain    cm     dc 0 ac 0
vaop   aop    cm     dc 0 ac 1
vaon   aon    cm     dc 0 ac 0
xa     aip ain aop aon ayp ayn 0 aldpole_fbnet

* copy b: outn driven
vbip   bip    cm     dc 0 ac 0
vbin   bin    cm     dc 0 ac 0
vbop   bop    cm     dc 0 ac 0
vbon   bon    cm     dc 0 ac 1
xb     bip bin bop bon byp byn 0 aldpole_fbnet

.save i(vaip) i(vain) i(vbip) i(vbin) v(xa.ap) v(xa.an) v(xb.ap) v(xb.an)

.control
set num_threads=1

ac lin 1 100k 100k
let w = 2*pi*100k

* The current into each input is Y1 v(out) + Y2 v(attenuator node), where
* Y1 is C1 with RF and Y2 is C2. In the copy whose own output is held, an
* input sees C2 alone, so Y2 comes from that copy and Y1 from the other.
let y2p = i(vbip)/v(xb.an)
let y1p = i(vaip) - y2p*v(xa.an)
let y2n = i(vain)/v(xa.ap)
let y1n = i(vbin) - y2n*v(xb.ap)
let c1p = imag(y1p)/w
let c2p = imag(y2p)/w
let c1n = imag(y1n)/w
let c2n = imag(y2n)/w
let ratio_p = c2p/c1p
let ratio_n = c2n/c1n

* differential attenuator gain, copy a minus copy b over the 2 V between them
let gain = mag(v(xa.ap) - v(xa.an) - v(xb.ap) + v(xb.an))/2

if c1p < 10p or c1n < 10p or c2p < 10p or c2n < 10p
  echo "error: capacitance out of range: c1p $&c1p c2p $&c2p c1n $&c1n c2n $&c2n"
  quit 1
end
if gain < 0.1 or gain > 1.5
  echo "error: attenuator gain out of range: $&gain"
  quit 1
end

* the row takes the side farther from 47/32
let ratio = ratio_p
if abs(ratio_n - 47/32) > abs(ratio_p - 47/32)
  let ratio = ratio_n
end

let c1p_pf = c1p/1p
let c1n_pf = c1n/1p
let c2p_pf = c2p/1p
let c2n_pf = c2n/1p
echo "c1p_pf = $&c1p_pf"
echo "c1n_pf = $&c1n_pf"
echo "c2p_pf = $&c2p_pf"
echo "c2n_pf = $&c2n_pf"
echo "c2_c1_ratio_p = $&ratio_p"
echo "c2_c1_ratio_n = $&ratio_n"
echo "c2_c1_ratio = $&ratio"
echo "atten_gain = $&gain"
quit 0
.endc

.end
