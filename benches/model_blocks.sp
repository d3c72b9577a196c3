* aldpole block parameters for the real-number model
* ----------------------------------------------------------------------------
* model_blocks.sp  amplifier and passive units
* ----------------------------------------------------------------------------
* benches/model.py puts the corner's header, the cells and spice/aldpole_lo.spice
* ahead of this body.

* ---- supply, bias and common mode ---------------------------------------------
vsupply vdd    0      {vdd}
iibias  vdd    ibias  20u
xbias   vdd 0 ibias ib_i ib_q vcm aldpole_bias

* ---- amplifier: inputs and outputs about the operating point ------------------
* A second amplifier on ib_q, its loop closed by RF as in the receiver, gives
* the common mode v0. The swept one holds its outputs at v0 +- vod/2 and its
* inputs at v0 +- vd/2, so its CMFB sees the common mode it settles at.
xref    vdd 0 rip rin rop ron vcm ib_q rcms rcms aldpole_bbamp
rrfp    rip    rop    1.3k
rrfn    rin    ron    1.3k
vzero   zero   0      0
vd      vdsrc  0      dc 0 ac 0
vod     vodsrc 0      dc 0 ac 0
eip     ipd    0      vol = 'v(zero) + 0.5*v(vdsrc)'
ein     ind    0      vol = 'v(zero) - 0.5*v(vdsrc)'
eop     opd    0      vol = 'v(zero) + 0.5*v(vodsrc)'
eon     ond    0      vol = 'v(zero) - 0.5*v(vodsrc)'
vmip    ipd    gip    0
vmin    ind    gin    0
vmop    opd    aop    0
vmon    ond    aon    0
xamp    vdd 0 gip gin aop aon vcm ib_i cms cms aldpole_bbamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- operating point with the loop closed -----------------------------------------
op
let v0 = (v(rop) + v(ron))/2
let vin0 = (v(rip) + v(rin))/2
echo "v0 = $&v0" > scalars.txt
echo "vin0 = $&vin0" >> scalars.txt
set vzero = "$&v0"
alter vzero dc = $vzero

* ---- amplifier output current over input and output ---------------------------------
* amp_i is the differential output current into outp: (i_p - i_n)/2
dc vd -0.3 0.3 0.025 vod -1.0 1.0 0.1
let amp_i = -(i(vmop) - i(vmon))/2
wrdata amp_iv.txt amp_i

* ---- common-mode output conductance: both outputs 10 mV up ------------------------
op
let icm0 = i(vmop) + i(vmon)
set icm0 = "$&icm0"
let raised = $vzero + 0.01
alter vzero dc = $&raised
op
let icm1 = i(vmop) + i(vmon)
let amp_gcm = abs(icm1 - $icm0)/2/0.01
echo "amp_gcm = $&amp_gcm" >> scalars.txt
alter vzero dc = $vzero

* ---- amplifier capacitances at 10 MHz ------------------------------------------------
* each side carries half the differential drive
alter vd ac = 1
ac lin 1 10e6 10e6
let amp_cin_fb = imag(i(vmip))/(2*pi*10e6)/0.5
set amp_cin_fb = "$&amp_cin_fb"
alter vd ac = 0
alter vod ac = 1
ac lin 1 10e6 10e6
let amp_cout_fb = imag(i(vmop))/(2*pi*10e6)/0.5
let amp_cfb     = -imag(i(vmip))/(2*pi*10e6)/0.5
let amp_cin     = $amp_cin_fb - amp_cfb
let amp_cout    = amp_cout_fb - amp_cfb
echo "amp_cin = $&amp_cin" >> scalars.txt
echo "amp_cfb = $&amp_cfb" >> scalars.txt
echo "amp_cout = $&amp_cout" >> scalars.txt
alter vod ac = 0

.endc

.end
