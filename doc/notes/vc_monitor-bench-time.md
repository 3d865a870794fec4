# vc_monitor bench: time against its target

## Cause

The bench was planned at about 60 CPU seconds a corner for 16 seeds. Each seed's deck held
bias_gen and both comparators, about 175 BSIM-CMG devices at about 0.47 ms a Newton iteration,
and every reference strobe takes about 1100 iterations: the two decisions, the precharge and the
strobe's own inverters, at the steps that the latches need (strongarm: runs that stop at a latch).
The ramp crossed each level up and down at 3 mV a strobe over 12 mV each side, 39 strobes a
seed. The bench took 374, 332 and 478 CPU seconds at tt, ss and ff, six to eight times its
target. A charge tolerance of 1e-16 would halve it, but runs then stop.

With bias_gen gone from the deck (vc_monitor's levels are its own divider now), the same ramp
took 13.8 s for seed 13 at tt: 44321 iterations, 15483 time points, 3702 of them rejected, 0.32
ms an iteration. Every strobe cost about 300 accepted points, whether vctrl was near a trip or
not, of which about 155 at the decision, 110 at the precharge and 35 in between. The time is
set by the count of strobes, and 16 seeds in 80 s leave about 13 strobes a seed.

## Fix

Each crossing is found by bisection instead of a ramp. A run holds vctrl at one probe, starts
from the operating point with the comparators precharged and the held decision set by `.ic` to
the one before the crossing (so up and down differ as on a ramp), strobes once and ends before
the strobe falls. Four halvings of 12 mV either side of the level put each trip within 0.75 mV
of its figure (0.8 mV where a retry moved a probe by 0.1 mV), against 1.5 mV on the ramp. An
interval left at an end of the span is checked at that end, and a trip beyond it fails the
bench. A seed takes the levels' operating point and 16 probe runs of about 1000 iterations and
240 accepted points each.

| corner | spice_cpu_s, ramp with bias_gen | spice_cpu_s, bisection |
|---|---|---|
| tt | 374 | 71.2 |
| ss | 332 | 67.0 |
| ff | 478 | 82.7 |

The bisection takes the decision to be monotonic in vctrl, which a ramp checked. For seed 13 at
tt the bisection's four intervals overlap the ramp's.

At ff a probe within microvolts of a trip still stops its run now and then ("timestep too
small" at vctrl, about 130 ps into the decision). The second attempt moves the probe by 0.1 mV
and the third takes 4 ps steps. In the ff run above seeds 10 and 14 needed 7 such attempts, all
counted in its time. ff stays just over the 80 s aim.
