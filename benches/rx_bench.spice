* ----------------------------------------------------------------------------
* rx_bench.spice  receiver with its bench balun, clock and loads
* ----------------------------------------------------------------------------

.subckt rx_bench vdd port ckps ckns ibias outip outin outqp outqn

* balun, 50 ohm to 100 ohm differential
rpri   port   pa      0.5
lpri   pa     0       200n
lsec   rfp    sb      400n
rsec   sb     rfn     1
kbal   lpri   lsec    0.999

* clock source impedance
rckp   ckps   ckp     50
rckn   ckns   ckn     50

* receiver
xrx    vdd 0 rfp rfn ckp ckn ibias outip outin outqp outqn aldpole_rx

* output loads
cip    outip  0       1p
cin    outin  0       1p
cqp    outqp  0       1p
cqn    outqn  0       1p
rid    outip  outin   10k
rqd    outqp  outqn   10k

.ends rx_bench
