# CMFB error amplifier held the amplifier off

The first operating point of the amplifier with its bias block and RF, at tt, settled with both
outputs at 0.13 V and 35 nA in each input device instead of 3.3 mA. The error amplifier's output
(the gate of the driver MDR) sat at 0 V, so the diode MD carried nothing and the tail was off.

The output of the error amplifier was taken at the drain on the vcm side of its PMOS pair. With
the outputs low, cms is below vcm, the sense-side PMOS takes the whole tail current, and that
current went into the mirror diode, which pulled the output node down: positive feedback around
the common-mode loop, with a stable state at zero current.

Fix: the output eo is the drain of the sense-side device MC1 and the mirror diode MC3 is on the
vcm side. A high output common mode now lowers eo, the driver current and the tail current. The
amp bench gives vocm_v = 0.562 V against vcm_v = 0.563 V at tt.
