* ----------------------------------------------------------------------------
* aldpole_bb.spice  baseband amplifier with its feedback network
* ----------------------------------------------------------------------------

.subckt aldpole_bb vdd vss inp inn yp yn vcm ib
xamp vdd vss inp inn outp outn vcm ib cms cms aldpole_bbamp
xnet inp inn outp outn yp yn vss   aldpole_fbnet
.ends aldpole_bb
