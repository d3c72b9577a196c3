* aldpole noise bench network with a noiseless baseband
* ----------------------------------------------------------------------------
* noise_known_answer.sp  noise network of noise.sp, noiseless amplifier
* ----------------------------------------------------------------------------

* The port side of benches/noise.sp (balun, windings, Rsw, Rsh, translation)
* with a noiseless baseband: the amplifier is a VCCS with ro, and every
* baseband resistor has noisy=0. Only the source, the windings, Rsw and Rsh
* make noise, so F = 1 + (Rw + Rsw)/Rs + (Rs + Rw + Rsw)^2/(Rsh Rs), with Rw
* the winding resistance a side (primary plus half the secondary) and Rsh
* from eq. 16 of "Enhanced-Selectivity High-Linearity Low-Noise Mixer-First
* Receiver with Complex Pole Pair due to Capacitive Positive Feedback". With
* no windings and no port capacitance this is
* F = 1 + Rsw/Rs + (Rs + Rsw)/(4.3 Rs), 1.3 dB at Rsw 5 ohm.
* The test edits the .param line below.

.param rs=50 rsw=5 rwpri=0 rwsec=0 cport=0
.param gamma  = {2/(3.141592653589793*3.141592653589793)}
.param kshunt = {4*gamma/(1 - 4*gamma)}
.param rside  = {rs + rwpri + rwsec/2}
.param rshunt = {cport > 0 ? kshunt*rsw*(1 + 1/(4*rsw*cport*2*3.141592653589793*900e6 + rsw/rside)) : kshunt*(rside + rsw)}

.option sparse

* ---- port and balun -------------------------------------------------------------
vsrc   src   0     dc 0 ac 1
rsrc   src   pa    {rs}
rwpri  pa    pri   {max(rwpri, 1e-6)}
ebal   sp    sn    pri 0 {sqrt(2)}
vbal   sp    sp1   0
fbal   pri   0     vbal {sqrt(2)}
rwsp   sp1   rfp   {max(rwsec/2, 1e-6)}
rwsn   sn    rfn   {max(rwsec/2, 1e-6)}
rdcp   rfp   0     1g     noisy=0
rdcn   rfn   0     1g     noisy=0

* ---- switches, harmonic shunt, translation -------------------------------------
rswp   rfp   xp    {rsw}
rswn   rfn   xn    {rsw}
rsh    xp    xn    {2*rshunt}
etr    tp    tn    xp xn {1/sqrt(4*gamma)}
vtr    tp    tp1   0
ftr    xp    xn    vtr {2/sqrt(4*gamma)}
rdct   tp    0     1g     noisy=0
rdcu   tn    0     1g     noisy=0
cacp   tp1   bbip  1
cacn   tn    bbin  1

* ---- noiseless baseband: amplifier and network at their tt values ---------------
gap    outp  0     bbip 0  0.098
gan    outn  0     bbin 0  0.098
rop    outp  0     224    noisy=0
ron    outn  0     224    noisy=0
rdcb   bbip  0     1meg   noisy=0
rdcc   bbin  0     1meg   noisy=0
c1p    outp  bbip  58p
c1n    outn  bbin  58p
rfp    outp  bbip  1200   noisy=0
rfn    outn  bbin  1200   noisy=0
ra1p   outp  ap    250    noisy=0
ra1n   outn  an    250    noisy=0
ra2    ap    an    500    noisy=0
c2p    an    bbip  85p
c2n    ap    bbin  85p
ca     ap    an    9p
rop2   outp  outip 250    noisy=0
ron2   outn  outin 250    noisy=0
co     outip outin 12.7p
cloadp outip 0     1p
cloadn outin 0     1p
rload  outip outin 10k    noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
noise v(outip,outin) vsrc lin 5 1e6 5e6 1
setplot noise1
let parts   = onoise_rsrc^2 + onoise_rwpri^2 + onoise_rwsp^2 + onoise_rwsn^2 + onoise_rswp^2 + onoise_rswn^2 + onoise_rsh^2
let closure = parts[2]/onoise_spectrum[2]^2
let nf_db   = 10*log10(onoise_spectrum[2]^2/onoise_rsrc[2]^2)
print closure nf_db
wrdata noise.txt onoise_spectrum onoise_rsrc
.endc
.end
