* ----------------------------------------------------------------------------
* aldpole_rx.spice  whole receiver, mixer-first with two baseband paths
* ----------------------------------------------------------------------------

.subckt aldpole_rx vdd vss rfp rfn ckp ckn ibias outip outin outqp outqn

* LO generator and phase drivers
xlo   vdd vss ckp ckn lob0 lob1 lob2 lob3            aldpole_lo

* 4-path mixer with the final halves of the drivers
xmix  rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vdd vss aldpole_mixer

* bias and common-mode reference
xbias vdd vss ibias ib_i ib_q vcm                   aldpole_bias

* baseband I and Q, same cell
xbbi  vdd vss bbip bbin outip outin vcm ib_i        aldpole_bb
xbbq  vdd vss bbqp bbqn outqp outqn vcm ib_q        aldpole_bb

.ends aldpole_rx
