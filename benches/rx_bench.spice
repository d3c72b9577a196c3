* ----------------------------------------------------------------------------
* rx_bench.spice  receiver with its bench balun, clock and loads
* ----------------------------------------------------------------------------

.include benches/pad.spice

.subckt rx_bench vdd port ckps ckns ibias outip outin outqp outqn

* balun, 50 ohm to 100 ohm differential
rpri   port   pa      0.5
lpri   pa     0       200n
lsec   brfp   sb      400n
rsec   sb     brfn    1
kbal   lpri   lsec    0.999

* clock source impedance
rckp   ckps   ckp     50
rckn   ckns   ckn     50

* package of the RF pins and the LO pair; clock, bias and outputs are on-chip
* nets of the SoC. The analog pair stays ideal: through the package, with no
* decoupling of its own on the die, it stalled the blocker run at ss_hot
* (signoff/pending, package_and_pins).
xprfp   brfp   rfp     package_pin
xprfn   brfn   rfn     package_pin
xpvddlo vdd    vddlo   package_pin
xpvsslo 0      vsslo   package_pin

* pad ring of the RF pins
xpadp   rfp    vdd 0   rf_pad
xpadn   rfn    vdd 0   rf_pad

* receiver
xrx     vdd 0 vddlo vsslo rfp rfn ckp ckn ibias outip outin outqp outqn aldpole_rx

* output loads
cip    outip  0       1p
cin    outin  0       1p
cqp    outqp  0       1p
cqn    outqn  0       1p
rid    outip  outin   10k
rqd    outqp  outqn   10k

.ends rx_bench
