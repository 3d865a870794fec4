# bias_gen: vswing noise from the nbias diode

## Cause

The first vswing sink was a unit NMOS whose gate sat on nbias. The drop is 0.25 V, so the sink's
gain from gate voltage to vswing is gm times 25 kOhm, about 4. The flicker noise of the unit diode
and of the sink itself, both below the 100 kHz filter corner, reached vswing with that gain. vswing
came to 59 uV rms from 10 kHz to 100 MHz at tt, three times the noise of nbias. Taking the sink's
gate from the filtered nbias changed nothing, because the noise lies below the filter corner.

## Fix

vswing has a mirror leg of its own into an 8-fin diode with 7.5 kOhm of source degeneration, and
the sink copies it with the same degeneration. The NMOS noise is divided by about 2.5, and the
larger diode sets its drain near the reference leg's drain, so the copy is more accurate as well.
vswing noise is now 31 to 41 uV rms over the corners. What remains is mostly the PMOS mirror leg and
the reference itself.
