# tune_vi headroom at the low end of the window

## Cause
The vctrl side of the degenerated pair first drained into a dummy diode, a copy of the output
diode. At ss and 125 C the diode sits near 0.33 V while the PMOS source at vctrl = 0.22 V sits
near 0.34 V, so the device had no drop left. The fine current was compressed on the low side
(8.6 uA below v_mid against 13.7 uA above it, ring fine leg).

## Fix
The vctrl side drains straight to vss. The fine current is now centred within 1 uA at every
corner.
