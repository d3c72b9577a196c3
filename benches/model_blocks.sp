* aldpole block parameters for the real-number model
* ----------------------------------------------------------------------------
* model_blocks.sp  amplifier, switch, mixer, LO and passive units
* ----------------------------------------------------------------------------
* benches/model.py puts the corner's header, the cells and spice/aldpole_lo.spice
* ahead of this body.

.param fclock = 1.8e9
.param tedge  = 40p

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

* ---- one mixer switch: gate of lo0p swept, everything else at v0 -----------------
* The switch's body is its baseband node, so Vgs and Vds taken from that node
* describe it whole. The gate is set through that mixer's vdd, which its final
* half passes to lo0p: lob0 sits a supply below it, or at 0 V, so the half's PMOS
* is hard on, and lob1..lob3 at or above it hold the other gates at 0 V. Inputs
* at the rail instead would leave the halves near threshold at the low end of
* the sweep, where the operating point needs gmin stepping at every point.
vgon    gon    0      {vdd}
vgs     vgssrc 0      dc 0
vds     vdssrc 0      dc 0
egate   gsw    0      vol = 'v(zero) + v(vgssrc)'
elobon  lobon  0      vol = 'min(0, v(gsw) - vdd)'
eloboff loboff 0      vol = 'max(v(gsw), vdd)'
erf     rfd    0      vol = 'v(zero) + v(vdssrc)'
vmrf    rfd    srf    0
ezero   mrest0 0      vol = 'v(zero)'
xswitch srf mrest0 lobon loboff loboff loboff mrest0 mrest0 mrest0 mrest0 gsw 0 aldpole_mixer

* ---- mixer capacitance: the port with lo0 on, the baseband with all off ---------
vcp     cpd    0      dc 0 ac 0
ecpd    cpd1   0      vol = 'v(zero) + v(cpd)'
vmcp    cpd1   crf    0
ecbb    cbbd   0      vol = 'v(zero) + v(cpd)'
vmcb    cbbd   cbb    0
ecm0    cz     0      vol = 'v(zero)'
xcport  crf cz 0 vdd vdd vdd cz cz cz cz vdd 0 aldpole_mixer
xcbb    cz cz vdd vdd vdd vdd cbb cz cz cz vdd 0 aldpole_mixer

* ---- LO chain with its mixer load, clocks through 50 ohm --------------------------
* Its own supply ramps up in the transient, so the divider starts from a defined
* state. In the dc and ac analyses it sits at the supply: unpowered, the final
* halves' outputs float and every point of the switch sweep needs gmin stepping.
vlosup  vddlo  0      dc {vdd} pwl(0 0 1n {vdd})
vckp    ckp_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
vckn    ckn_source 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
rckp    ckp_source ckp 50
rckn    ckn_source ckn 50
xlo     vddlo 0 ckp ckn lob0 lob1 lob2 lob3 aldpole_lo
xload   lrf lrf lob0 lob1 lob2 lob3 lrf lrf lrf lrf vddlo 0 aldpole_mixer
elrf    lrf1   0      vol = 'v(zero)'
rlrf    lrf1   lrf    1

* switch threshold: on switch with its source at v0, as in bench gain
ethd    thd    0      vol = 'v(zero) + 1m'
eths    ths    0      vol = 'v(zero)'
xthr    thd gon ths ths sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1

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

* ---- mixer port and baseband capacitance ----------------------------------------------
alter vcp ac = 1
ac lin 1 9e8 9e8
let cport = imag(i(vmcp))/(2*pi*9e8)
let cbb   = imag(i(vmcb))/(2*pi*9e8)
echo "cport = $&cport" >> scalars.txt
echo "cbb = $&cbb" >> scalars.txt
alter vcp ac = 0

* ---- switch on-resistance over Vgs and Vds --------------------------------------------
dc vds -0.4 0.4 0.05 vgs 0 1.9 0.025
let current = i(vmrf)
wrdata switch_iv.txt current
dc vds 0.001 0.001 1 vgs 0 1.9 0.025
let current = i(vmrf)
wrdata switch_iv0.txt current

* ---- LO pulse widths at the switch threshold, 10-90% edges ----------------------------
* each phase is read at the gate of its switch from rfp
op
let threshold = $vzero + @m.xthr.msky130_fd_pr__nfet_01v8_lvt[vth]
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
