# Tone fit started before the receiver had settled

The gain, blocker and s11 benches ran 1.3 us each so that a single-bin DFT could take whole
periods of 3 and 80 MHz in a 1 us window. To cut their CPU time, measure.tone and measure.s11
gained a least-squares fit of the known tones (with DC, the blocker's harmonics at the output,
and the image and LO harmonics at the port), which needs only a window that separates the
tones, 0.35 us here.

The fit was checked against the 1 us DFT on the same records: gain runs at tt and ss_cold,
written from 0.15 us, and s11 runs at 0.9 GHz. With the fit's window at 0.15 to 0.5 us the
gain read 0.088 dB low and the rejection 0.34 dB low at ss_cold (0.002 and 0.052 dB at tt),
against the 0.05 dB allowed, while S11 agreed within 0.016 dB.

Cause: at ss_cold the receiver is still settling at 0.15 us. A slow exponential in the window
leaks into the 3 MHz tone, which the window holds only about once.

Fix: 0.25 us of settling, so each run is 0.6 us. Against the DFT the fit then differs by
0.004 dB in gain and 0.0003 dB in rejection at tt, and by 0.001 dB and 0.011 dB at ss_cold;
S11 by 0.002 and 0.004 dB.

A 10 ps step was tried for the gain bench as well. At ss_cold it moved the rejection by
0.078 dB against the 5 ps run (the DFT of both records), more than the 0.05 dB allowed. At
7.5 ps, fitted over 0.345 us (a whole number of steps) after 0.255 us, the gain moved by
0.0035 dB and the rejection by 0.019 dB at ss_cold, and by 0.003 and 0.005 dB at ff_cold,
against the 1 us DFT of 5 ps runs of the same commit. The gain bench runs at 7.5 ps.

The blocker bench runs at 10 ps. On the drawn cells at ss_cold, where its margin is least,
drop_db read 0.6141 dB at 10 ps against 0.6087 dB at 5 ps (0.005 dB), under a tenth of the
0.39 dB between the figure and the 1 dB limit, with 30% less CPU time.
The s11 bench runs at 10 ps at both LO frequencies: at ss_hot and 0.9 GHz, where S11 is worst,
it read -9.8598 dB against -9.8583 dB at 5 ps.
