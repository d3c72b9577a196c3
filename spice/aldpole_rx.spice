* ----------------------------------------------------------------------------
* aldpole_rx.spice  whole receiver, mixer-first with two baseband paths
* ----------------------------------------------------------------------------

.subckt aldpole_rx vdd vss vddlo vsslo rfp rfn ckp ckn ibias outip outin outqp outqn

* LO generator and phase drivers on the LO pair
xlo   vddlo vsslo ckp ckn lob0 lob1 lob2 lob3        aldpole_lo

* 4-path mixer: final halves on the LO pair, deep n-well on vdd, substrate on vss.
* vddlo must stay within a diode drop of vdd, or the final halves' P sources
* forward-bias into the well; the SoC feeds both from the same 1.8 V.
xmix  rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vddlo vsslo vdd vss aldpole_mixer

* decoupling field of the LO pair, beside the drivers
xdecap vddlo vsslo                                  aldpole_decap

* bias and common-mode reference
xbias vdd vss ibias ib_i ib_q vcm                   aldpole_bias

* baseband I and Q, same cell
xbbi  vdd vss bbip bbin outip outin vcm ib_i        aldpole_bb
xbbq  vdd vss bbqp bbqn outqp outqn vcm ib_q        aldpole_bb

.ends aldpole_rx
