# Model bench's mixer deck: gmin stepping at ff_cold and a low port capacitance

The mixer deck of the model bench (benches/model_mixer.sp) took 143 s at ff_cold in
`signoff sim signoff/aldpole.toml model --corner ff_cold --samples 0` on commit afae458,
against under 10 s at the other corners, and its log shows 1388 "Starting dynamic gmin
stepping" notes: one for every point of the switch sweep (17 by 77, and 77 at 1 mV), one
for the operating point and one for the ac analysis. The whole bench took 7.1 CPU-minutes
there, and the sign-off runs it at ff_cold twice (once under the c1_double fault).

Cause, found by cutting the deck down: an on nfet_01v8 of the final LO halves (w 4.5 um,
l 0.15 um) that holds its output at 0 V, with Vds near 0. At ff, -20 C, a lone such device
with its drain through a resistor to 1.56 V needs gmin stepping at every point of a dc sweep
for Vgs of 1.4 to 2.1 V, and none at 0.6, 1.0, 2.3 or 2.5 V. The mixer cell with its switches
taken out, in the deck, needs it at every point at ff_cold and at no point at tt, at ff and
27 C or at tt and -20 C. Raising itl1 and itl2, loosening reltol, vntol or abstol, raising
gmin, bypass off and rshunt changed nothing at ff_cold, so Newton does not converge from the last point there, whatever the
tolerance. The sign-off's `ngbehavior=hsa` makes it worse (12 of 12 points against 4 of 12
without it). In the deck, the off halves' inputs sat at max(gsw, vdd), 1.98 V at ff_cold,
and the capacitance mixers' off inputs at vdd, all inside that band. The ac analysis there
also read the port capacitance cport at 8.17e-13 F, 3.5% under the 8.45e-13 F that every
input level outside the band gives, and under the 8.57e-13 F of ff at 27 C.

Fix: the off inputs sit at 2.5 V (source vhold), above every gate voltage of the sweep.
At ff_cold the deck then runs in 5 s with no gmin stepping; cport reads 8.4511e-13,
8.4511e-13 and 8.4512e-13 F with the inputs at 2.3, 2.5 and 2.7 V; the switch table is the
old deck's within 7e-10 relative (1067 points over 1 uA). At tt the old and new decks read
cport 9.14768e-13 and 9.14775e-13 F. The bench at ff_cold (same command, with the fix) read
agree_db 0.250 dB against 0.234 dB, bw_mhz 8.183 against 8.185 MHz and gain3_db 21.335
against 21.351 dB, and took 5.2 CPU-minutes.

The same band holds for every on nfet_01v8 of the LO chain at ff_cold in the transient
benches; their time steps converge, and no transient bench at ff_cold was run with the band
avoided, so what it costs them is not known.
