# Loop bench at ff starts off frequency

## Cause
At ff (-40 C) the transient's operating point with the C1 preset fails with KLU for some preset
values and converges for others a millivolt away. The bench then runs the deck again with the
sparse solver, which converges. That run's oscillator is about 70 MHz faster at the same vctrl
than in the forced-vctrl runs, which used KLU: the loop started in phase, pulled vctrl from
418 mV to 377 mV, drifted to -300 ps and had one reference period with 17 output cycles and one
with 15 (loop bench at ff: count_error 1, spur -38.5 dBc, dj 2.2 ps; tt and ss start in lock).
The likely cause is a second operating point of the bias at -40 C, whose 100 kHz filters do not
settle within the run. It was not confirmed.

## Fix
Not fixed in this release; lock_count stays pending with its best figure. The next step is to
run the forced-vctrl search and the loop run with one solver, and to check the bias nodes of
both operating points.
