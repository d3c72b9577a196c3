* aldpole noise figure estimate on the time-invariant equivalent network
* ----------------------------------------------------------------------------
* noise.sp  DSB noise figure, 0.5 to 20 MHz, from .noise
* ----------------------------------------------------------------------------

* Time-invariant equivalent of the 4-path receiver (Section IV-A and Fig. 7a of
* "Enhanced-Selectivity High-Linearity Low-Noise Mixer-First Receiver with
* Complex Pole Pair due to Capacitive Positive Feedback")
* around the transistor amplifier, as in stab.sp. ngspice has no
* periodic noise analysis, so this is an estimate: folding of the harmonics
* is the noise of Rsh, and the mixer is an ideal scaling.
* The source and the resistors that stand for it (windings, Rsh) are at
* 290 K, so F is referred to the standard source temperature; Rsw and the
* circuit are at the corner's temperature.


.include benches/pad.spice

.param rs    = 50
.param gamma = 0.2026423672846756

* KLU breaks .noise
.option sparse

* current into ibias, 16 to 24 uA
.param ibias_dc = 20u

* ---- supply and bias ----------------------------------------------------------
vsup   vdd  0  {vdd}
ibias  vdd  ibias  {ibias_dc}
xbias  vdd 0 ibias ib_i ib_q vcm aldpole_bias
vibq   ib_q 0  {vdd}

* ---- the drawn mixer's switch path and port -------------------------------------
* A copy of aldpole_mixer with lo0 on and every terminal at vcm, 2 mV across
* rfp to bbip: Rsw is that path's slope, its lumped contact and wiring resistance
* included, and cport is rfp's capacitance at the LO frequency with the other
* terminals an ac ground. The copy is apart from the network and adds no noise to it.
bswd   swd  0  v = v(vcm) + 1m
bsws   sws  0  v = v(vcm) - 1m
bswz   swz  0  v = v(vcm)
vswp   swd  swp  dc 0 ac 0
xsw    swp swz 0 vdd vdd vdd sws swz swz swz vdd 0 vdd 0 aldpole_mixer

* ---- pad ring of an RF pin --------------------------------------------------------
* A copy at vcm: its capacitance at the LO frequency adds to cport. The package's
* 1 nH a pin is not in this network (signoff/pending, noise_stab_package_inductance).
bpdd   pdd  0  v = v(vcm)
vpad   pdd  pdp  dc 0 ac 0
xpad   pdp  vdd 0 rf_pad

* ---- port and balun -------------------------------------------------------------
vsrc   src   0     dc 0 ac 1
rsrc   src   pa    {rs}   temp=16.85
rwpri  pa    pri   0.5    temp=16.85
ebal   sp    sn    pri 0 {sqrt(2)}
vbal   sp    sp1   0
fbal   pri   0     vbal {sqrt(2)}
rwsp   sp1   pkp   0.5    temp=16.85
rwsn   sn    pkn   0.5    temp=16.85
rpkp   pkp   rfp   0.1    temp=16.85
rpkn   pkn   rfn   0.1    temp=16.85
rdcp   rfp   0     1g     noisy=0
rdcn   rfn   0     1g     noisy=0

* ---- switches, harmonic shunt, translation -------------------------------------
rswp   rfp   xp    5
rswn   rfn   xn    5
rsh    xp    xn    500    temp=16.85
etr    tp    tn    xp xn {1/sqrt(4*gamma)}
vtr    tp    tp1   0
ftr    xp    xn    vtr {2/sqrt(4*gamma)}
rdct   tp    0     1g     noisy=0
rdcu   tn    0     1g     noisy=0
cacp   tp1   bbip  1
cacn   tn    bbin  1

* ---- baseband path and output load ------------------------------------------------
* aldpole_bb's two cells, joined as in it; the input devices' gate resistance
* is in the amplifier's extraction, lumped a device
xamp   vdd 0 bbip bbin outp outn vcm ib_i cms cms aldpole_bbamp
xnet   bbip bbin outp outn outip outin 0 aldpole_fbnet
cloadp outip 0 1p
cloadn outin 0 1p
rload  outip outin 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vswp) i(vpad) v(outip) v(outin) v(outp) v(outn)

* ---- port capacitance of the drawn mixer at the LO frequency -----------------------
alter vswp acmag = 1
alter vpad acmag = 1
ac lin 1 900meg 900meg
let pad_pf   = 1e12*imag(-i(vpad))/(2*pi*900e6)
let cport_pf = 1e12*imag(-i(vswp))/(2*pi*900e6) + pad_pf
alter vswp acmag = 0
alter vpad acmag = 0
print pad_pf
if cport_pf < 0.1 or cport_pf > 5
  echo "noise: port capacitance out of range: $&cport_pf pF"
  quit 1
end
set port_pf = "$&cport_pf"

op
let gamma   = 2/(pi*pi)
let rsw_ohm = 2m/abs(i(vswp))
let rside   = @rsrc[resistance] + 1.2
let cport   = $port_pf*1e-12
let wlo     = 2*pi*900e6
let kshunt  = 4*gamma/(1 - 4*gamma)
let rsh_ohm = kshunt*rsw_ohm*(1 + 1/(4*rsw_ohm*cport*wlo + rsw_ohm/rside))
let vocm    = (v(outp) + v(outn))/2
if vocm < 0.3 or vocm > 1.0
  echo "noise: no operating point, vocm $&vocm V"
  quit 1
end
alter rswp = rsw_ohm
alter rswn = rsw_ohm
alter rsh  = 2*rsh_ohm
print rsw_ohm rsh_ohm
echo "port_pf = $port_pf"

* ---- noise at the differential output ------------------------------------------------
* The noise analysis keeps nothing under a list of nodes, so save all.
* With pts_per_summary the spectrum plot holds each device's contribution.
* ngspice gives onoise_spectrum and every onoise_<device> as densities in
* V/sqrt(Hz) (its own unit: voltage-density); their squares add up to
* onoise_spectrum^2, which tests/test_noise_known_answer.py checks.
* The sweep spans the datasheet's curve in 0.5 MHz steps, so 3 MHz is an
* exact row (index 5) for the figures below and for measure.noise.
save all
noise v(outip,outin) vsrc lin 40 0.5e6 20e6 1
setplot noise1
let source_share = (onoise_rsrc^2 + onoise_rsh^2 + onoise_rwpri^2 + onoise_rwsp^2 + onoise_rwsn^2)/onoise_spectrum^2
let switch_share = (onoise_rswp^2 + onoise_rswn^2)/onoise_spectrum^2
let nf_deck_db   = 10*log10(onoise_spectrum^2/onoise_rsrc^2)
let f_mhz        = frequency[5]/1e6
let nf_deck_db   = nf_deck_db[5]
let source_share = source_share[5]
let switch_share = switch_share[5]
print f_mhz nf_deck_db source_share switch_share

* every contribution, so that measure.noise can find the network's poly
* resistors by name after extraction renames them
wrdata noise.txt all
.endc
.end
