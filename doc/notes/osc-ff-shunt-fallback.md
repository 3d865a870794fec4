# osc and settle: ring points at ff without an operating point

## Cause

After the converter's trim moved into its first inverter's self-bias (500 kOhm feedback, a ladder
of 350 and 700 kOhm), the osc bench at ff found no operating point for band 1 at 0.22 V, at its own
vctrl and at either inward nudge, and the settle bench's ring fit failed the same way (clean-clone CI
run at c704124). Dynamic and true gmin stepping and source stepping all failed. The same point ran
alone in a deck of its own with a tenfold rshunt (1e8 in place of 1e9), and also with 1e7, while
more Newton iterations and a larger gmin did not help.

## Fix

Both benches keep rshunt at 1e9 and add a last attempt at 1e8 for a point that fails at every
other. The shunt's 10 nA moves the converter's self-bias by about 5 mV, which leaves the ring's
frequency as it is, and it is taken only where nothing else converges.
