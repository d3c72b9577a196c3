* aldpole mixer tables for the real-number model
* ----------------------------------------------------------------------------
* model_mixer.sp  switch on-resistance and mixer capacitances
* ----------------------------------------------------------------------------
* benches/model.py puts the corner's header, the cells, the levels above them
* and .param v0 (the baseband common mode from benches/model_blocks.sp) ahead
* of this body. Under the sign-off's ngspice settings every point of a dc sweep
* at the cold corners starts again with gmin stepping, so the sweep runs in a
* deck that holds nothing but the mixers it measures.

.include benches/pad.spice

vsupply vdd    0      {vdd}
vzero   zero   0      {v0}

* ---- one mixer switch: gate of lo0p swept, everything else at v0 -----------------
* The switch's body is its baseband node, so Vgs and Vds taken from that node
* describe it whole. The gate is set through that mixer's vddlo, which its final
* half passes to lo0p, with its vdd alongside so that the P bodies sit at their
* sources: lob0 sits a supply below it, or at 0 V, so the half's PMOS is hard
* on, and lob1..lob3 at or above it hold the other gates at 0 V. Inputs at the
* rail instead would leave the halves near threshold at the low end of the
* sweep, where the operating point needs gmin stepping at every point.
* lob1..lob3 and the capacitance mixers' off inputs sit at 2.5 V (vhold), above
* every gsw of the sweep: at ff_cold an on nfet_01v8 of the halves with Vds near
* 0 and Vgs between about 1.4 and 2.1 V fails Newton at every point and needs
* gmin stepping (1388 times, 137 s of the deck), and the ac analysis read cport
* 3.5% low there; at 2.3, 2.5 and 2.7 V the deck needs none, cport agrees within
* 0.001% and the switch table within 1e-9 (doc/notes/model-mixer-off-gate-band.md).
vhold   hold   0      dc 2.5
vgs     vgssrc 0      dc 0
vds     vdssrc 0      dc 0
egate   gsw    0      vol = 'v(zero) + v(vgssrc)'
elobon  lobon  0      vol = 'min(0, v(gsw) - vdd)'
eloboff loboff 0      vol = 'max(v(gsw), v(hold))'
erf     rfd    0      vol = 'v(zero) + v(vdssrc)'
vmrf    rfd    srf    0
ezero   mrest0 0      vol = 'v(zero)'
xswitch srf mrest0 lobon loboff loboff loboff mrest0 mrest0 mrest0 mrest0 gsw 0 gsw 0 aldpole_mixer

* ---- mixer capacitance: the port with lo0 on, the baseband with all off ---------
* cport includes the pad ring of the RF pin, as the transistor benches load it
vcp     cpd    0      dc 0 ac 0
ecpd    cpd1   0      vol = 'v(zero) + v(cpd)'
vmcp    cpd1   crf    0
ecbb    cbbd   0      vol = 'v(zero) + v(cpd)'
vmcb    cbbd   cbb    0
ecm0    cz     0      vol = 'v(zero)'
xcport  crf cz 0 hold hold hold cz cz cz cz vdd 0 vdd 0 aldpole_mixer
xcpad   crf vdd 0 rf_pad
xcbb    cz cz hold hold hold hold cbb cz cz cz vdd 0 vdd 0 aldpole_mixer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* ---- mixer port and baseband capacitance ----------------------------------------------
alter vcp ac = 1
ac lin 1 9e8 9e8
let cport = imag(i(vmcp))/(2*pi*9e8)
let cbb   = imag(i(vmcb))/(2*pi*9e8)
echo "cport = $&cport" >> scalars.txt
echo "cbb = $&cbb" >> scalars.txt
alter vcp ac = 0

* ---- switch on-resistance over Vgs and Vds --------------------------------------------
dc vds -0.4 0.4 0.05 vgs 0 1.9 0.025
let current = i(vmrf)
wrdata switch_iv.txt current
dc vds 0.001 0.001 1 vgs 0 1.9 0.025
let current = i(vmrf)
wrdata switch_iv0.txt current

.endc

.end
