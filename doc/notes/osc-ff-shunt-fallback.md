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

## What is left

The clean-clone CI run at 8ab00c6 ran the osc bench at ff through the 1e8 attempt, but the settle
bench's first ring fit at ff (vctrl 0.4256 V) failed at 1e8 as well. A deck of that point found its
operating point at 1e7 and not with gear or a 1 mV nudge, so the settle bench now tries 1e7 last.
Its run at ff (`signoff sim` at 36e7167) passed lock_all and lock_all_held (5.11 and 0.023 ps), but
the point taken at 1e7 read 3.63 GHz where the runs at 1e9 read 4.00 GHz at 0.4251 V: at 1e7 the
shunt's current moves bias_gen's filtered nodes enough to move the ring. That fit point is not sound.
The cause of the missing operating point, somewhere between bias_gen's enable path (ngspice names
xbias.enb) and the converters' self-bias, is not found yet; an initial state from a converged
neighbouring point, as the loop bench does, is the next thing to try.

## Since

The cause was the converters' latch at DC, with clk_buf behind it. Both benches now start the
latches decided and no longer take the shunt attempts (design note "Ring decks at ff: the
converters' latch at DC").
