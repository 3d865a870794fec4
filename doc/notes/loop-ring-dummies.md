# Ring dummies and the simulation budget

## Cause
The first ring held two complete converters as dummy loads on stages 2 and 4, 112 transistors
of 750 in the whole loop. The deck costs about 6 us per transistor and iteration, so the dummies
alone added about a sixth to the lock run. A separate dummy subcircuit in dse.sp was not
included by signoff, which copies a cell's file only as far as the cell uses it.

## Fix
dse is split into dse_front (coupling, self-biased inverters, latch) and its trim and output
stage. The ring's dummies are dse_front with the trim stage's gates as fixed capacitance, so the
four stages see the same input load with 24 transistors in place of 112.
