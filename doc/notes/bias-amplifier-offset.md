# bias_gen: reference amplifier offset at 125 C

## Cause

The amplifier that holds vx at v_lo has a PMOS input pair whose output side (Npb) drives vbp. At
125 C Npb had only 0.14 V across it, close to the triode edge, while Npa had 0.19 V. Its output
conductance (4.3 uS against 1.9 uS) took the pair out of balance, and vx settled 5.4 mV above v_lo
at fast-hot (8.3 mV with a smaller tail), which is 2.5% of the reference current. Leakage into vbp
was checked and is only a few nA, which the pull-up and the start-up device cancel.

## Fix

Each input device and each load device is now two devices in series (twice the length). The input
pair sits higher, which gives Npb more drain voltage, and the output conductance falls. The offset
is now between -1.7 and +2.7 mV over the seven corners we ran (the largest at tt 125 C), and the
pump current is within 2% of 0.32 vdd / Rref at each of them.
