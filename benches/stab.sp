* aldpole baseband loop gain on the time-invariant equivalent network
* ----------------------------------------------------------------------------
* stab.sp  differential and common-mode loop gain, source rs
* ----------------------------------------------------------------------------

* Time-invariant equivalent of the 4-path receiver (Section IV-A and Fig. 7a of
* "Enhanced-Selectivity High-Linearity Low-Noise Mixer-First Receiver with
* Complex Pole Pair due to Capacitive Positive Feedback")
* around the transistor amplifier: port, ideal 1:sqrt2 balun with its
* winding resistance, switch resistance, harmonic shunt, and the mixer as an
* ideal scaling. The amplifier and its network are the two cells of aldpole_bb,
* split at the amplifier input for the probe.

.include benches/pad.spice

.param rs    = 50
.param gamma = 0.2026423672846756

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
* controlled sources: the coupled inductors of the transient benches would
* short the port at a baseband frequency
vsrc   src   0     dc 0 ac 0
rsrc   src   pa    {rs}
rwpri  pa    pri   0.5
ebal   sp    sn    pri 0 {sqrt(2)}
vbal   sp    sp1   0
fbal   pri   0     vbal {sqrt(2)}
rwsp   sp1   pkp   0.5
rwsn   sn    pkn   0.5
rpkp   pkp   rfp   0.1
rpkn   pkn   rfn   0.1
rdcp   rfp   0     1g
rdcn   rfn   0     1g

* ---- switches, harmonic shunt, translation -------------------------------------
* Rsh = 4.3 (Rs + Rsw) at Cp = 0, with the port capacitance folded in by eq. 16
* of that paper; both are set in .control
rswp   rfp   xp    5
rswn   rfn   xn    5
rsh    xp    xn    500
* one baseband path: the current source's factor 2 stands for the quadrature
* path, which takes turns with this one at the port and loads it as much
etr    tp    tn    xp xn {1/sqrt(4*gamma)}
vtr    tp    tp1   0
ftr    xp    xn    vtr {2/sqrt(4*gamma)}
rdct   tp    0     1g
rdcu   tn    0     1g
* AC coupling: the baseband keeps its own common mode
cacp   tp1   bbip  1
cacn   tn    bbin  1

* ---- amplifier and network, differential probe at the amplifier input -----------
xamp   vdd 0 gip gin outp outn vcm ib_i cms cmi aldpole_bbamp
xnet   bbip bbin outp outn outip outin 0 aldpole_fbnet
vprp   bbip  gip   dc 0 ac 0
iprp   0     gip   dc 0 ac 0
vprn   bbin  gin   dc 0 ac 0
iprn   0     gin   dc 0 ac 0

* ---- common-mode probe at the CMFB input --------------------------------------------
* aldpole_bb joins the sense node cms to the error amplifier's input cmi; the
* probe sits between them
vprc   cms   cmi   dc 0 ac 0
iprc   0     cmi   dc 0 ac 0

* ---- receiver output load -------------------------------------------------------
cloadp outip 0 1p
cloadn outin 0 1p
rload  outip outin 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vswp) i(vpad) v(outp) v(outn) v(outip) v(outin) v(pa) i(vsrc) v(bbip) v(bbin) v(gip) v(gin) i(vprp) i(vprn) v(cms) v(cmi) i(vprc)

* ---- switch and shunt resistance ----------------------------------------------------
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
  echo "stab: port capacitance out of range: $&cport_pf pF"
  quit 1
end
set port_pf = "$&cport_pf"

op
let rsw_ohm = 2m/abs(i(vswp))
let rside   = @rsrc[resistance] + 1.2
let gamma   = 2/(pi*pi)
let cport   = $port_pf*1e-12
let wlo     = 2*pi*900e6
let kshunt  = 4*gamma/(1 - 4*gamma)
let rsh_ohm = kshunt*rsw_ohm*(1 + 1/(4*rsw_ohm*cport*wlo + rsw_ohm/rside))
let vocm    = (v(outp) + v(outn))/2
if vocm < 0.3 or vocm > 1.0
  echo "stab: no operating point, vocm $&vocm V"
  quit 1
end
alter rswp = rsw_ohm
alter rswn = rsw_ohm
alter rsh  = 2*rsh_ohm
print rsw_ohm rsh_ohm
echo "port_pf = $port_pf"

* ---- network response to the port, probes idle ---------------------------------------
* gain from Vs/2 to the differential output; S11 without the port
* capacitance at the LO frequency, which only the transient benches have
alter vsrc acmag = 1
ac dec 40 100k 1g
let gain  = mag(v(outip) - v(outin))/0.5
let zport = v(pa)/(-i(vsrc))
let s11   = db((zport - op1.rside + 1.2)/(zport + op1.rside - 1.2))
meas ac g1m  find gain at=1e6
meas ac g3m  find gain at=3e6
meas ac g80m find gain at=80e6
meas ac s11m find s11  at=3e6
meas ac fbw  when gain=g1m/sqrt(2) fall=1
if g3m <= 0 or g80m <= 0 or fbw <= 0
  echo "stab: network response not measured"
  quit 1
end
let net_gain_db  = db(g3m)
let net_rej80_db = db(g3m/g80m)
let net_bw_mhz   = fbw/1e6
let net_s11_db   = s11m
print net_gain_db net_rej80_db net_bw_mhz net_s11_db
alter vsrc acmag = 0

* ---- differential loop: Tian's double injection ------------------------------------
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's form of the two injections):
* Tv from the voltage run, Ti from the current run
alter vprp acmag = 1
alter vprn acmag = -1
ac dec 40 1k 10g
let vret = v(bbip) - v(bbin)
let vfwd = v(gip) - v(gin)
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = -1
ac dec 40 1k 10g
let iret = i(vprp) - i(vprn)
let tv   = -ac3.vret/ac3.vfwd
let ti   = -iret/(2 + iret)
let t    = (tv*ti - 1)/(tv + ti + 2)
let t_lf = real(t[0])
print t_lf
wrdata loop.txt t
alter iprp acmag = 0
alter iprn acmag = 0

* ---- common-mode loop ------------------------------------------------------------
alter vprc acmag = 1
ac dec 40 1k 10g
let vret = v(cms)
let vfwd = v(cmi)
alter vprc acmag = 0
alter iprc acmag = 1
ac dec 40 1k 10g
let iret = i(vprc)
let tv   = -ac5.vret/ac5.vfwd
let ti   = -iret/(1 + iret)
let t    = (tv*ti - 1)/(tv + ti + 2)
let cm_t_lf = real(t[0])
print cm_t_lf
wrdata cm_loop.txt t
.endc
.end
