# vc_monitor bench: time against its target

## Cause

The bench was planned at about 60 CPU seconds a corner for 16 seeds. Each seed's deck holds
bias_gen and both comparators, about 175 BSIM-CMG devices at about 0.47 ms a Newton iteration,
and every reference strobe takes about 1100 iterations: the two decisions, the precharge and the
strobe's own inverters, at the steps that the latches need (strongarm: runs that stop at a latch).
A seed's ramp of 39 strobes then costs 20 to 23 s at tt. The first ramp, 2 mV a strobe with 4
strobes between the levels, took 39 s a seed.

## Fix

The ramp crosses each level up and down at 3 mV a strobe over 12 mV each side, the row's own
limit, so a trip beyond it fails the row in any case. Each figure then lies within 1.5 mV of the
trip. The crossings of one level follow each other, so the ramp slews between the levels once,
in 3 strobes. Its source leads the filter's RC, so vctrl passes each target at its strobe. The
bench takes 363, 324 and 478 CPU seconds at tt, ss and ff (ff with four attempts repeated), six to
eight times its target. A charge tolerance of 1e-16 would halve it, but runs then stop.
