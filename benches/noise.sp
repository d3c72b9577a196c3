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


.param rs    = 50
.param gamma = 0.2026423672846756

* KLU breaks .noise
.option sparse

* ---- supply and bias ----------------------------------------------------------
vsup   vdd  0  {vdd}
ibias  vdd  ibias  20u
xbias  vdd 0 ibias ib_i ib_q vcm aldpole_bias
vibq   ib_q 0  {vdd}

* one mixer switch as drawn in aldpole_mixer, held at vcm with 2 mV across
* it: Rsw is its slope, diffusion resistance included; it carries no signal
bswd   swd  0  v = v(vcm) + 1m
bsws   sws  0  v = v(vcm) - 1m
xsw    swd vdd sws sws sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1

* ---- port and balun -------------------------------------------------------------
vsrc   src   0     dc 0 ac 1
rsrc   src   pa    {rs}   temp=16.85
rwpri  pa    pri   0.5    temp=16.85
ebal   sp    sn    pri 0 {sqrt(2)}
vbal   sp    sp1   0
fbal   pri   0     vbal {sqrt(2)}
rwsp   sp1   rfp   0.5    temp=16.85
rwsn   sn    rfn   0.5    temp=16.85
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
* aldpole_bb's two cells, joined as in it, with the input devices' gate
* resistance between the network and the amplifier: 0 in the sign-off, set
* by --at rgate=R for the estimate of its noise (the extraction is C only)
.param rgate = 0
xamp   vdd 0 gip gin outp outn vcm ib_i cms cms aldpole_bbamp
xnet   bbip bbin outp outn outip outin 0 aldpole_fbnet
rgatep bbip  gip   {max(rgate, 1m)}
rgaten bbin  gin   {max(rgate, 1m)}
cloadp outip 0 1p
cloadn outin 0 1p
rload  outip outin 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(bswd) v(outip) v(outin) v(outp) v(outn)

op
let gamma   = 2/(pi*pi)
let rsw_ohm = 2m/abs(i(bswd))
let rside   = @rsrc[resistance] + 1
* port capacitance of the drawn mixer, extracted with coupling to the baseband
* nodes (bench mixer: 0.75 to 0.85 pF a side over the corners)
let cport   = 0.85e-12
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
