# Charge pump: off-side node collapsed while one side was on

## Cause

The off-side buffer was a single-stage amplifier with 10 uA tails. While only up is on, the down
current leaves through the down off cascode and must come from the buffer, and the reverse holds
while only down is on. With 80 uA to supply, the buffer node fell to 30 mV (or rose to the rail), the
down legs left saturation, and they would start the next reset pulse from that state.

## Fix

A second stage was added: a PMOS source at the up-leg bias, sized for ten legs, and an NMOS sink sized
for 2.25 times the pump current, with Miller compensation. The buffer node now stays within 3 mV of
vctrl with either side held on. It costs about 80 uA from the supply, and the pump stays under its
0.3 mW budget.
