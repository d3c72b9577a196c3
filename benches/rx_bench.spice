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

* package and pad ring of the RF pins; clock, bias and outputs are on-chip nets
* of the SoC. The supply pins stay ideal, vddlo on vdd and vsslo on ground:
* through the package the blocker runs failed (signoff/pending, lo_supply).
xprfp   brfp   rfp     package_pin
xprfn   brfn   rfn     package_pin
xpadp   rfp    vdd 0   rf_pad
xpadn   rfn    vdd 0   rf_pad

* receiver
xrx     vdd 0 vdd 0 rfp rfn ckp ckn ibias outip outin outqp outqn aldpole_rx

* output loads
cip    outip  0       1p
cin    outin  0       1p
cqp    outqp  0       1p
cqn    outqn  0       1p
rid    outip  outin   10k
rqd    outqp  outqn   10k

.ends rx_bench
