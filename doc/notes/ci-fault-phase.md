# CI stopped in the faults' reruns

## Cause
The CI run of the tree at 3c406d9 (the fourth release's circuits) judged its benches in 6186 s and
was stopped at 7200 s while the faults' reruns ran. signoff reruns a fault's bench only after every
bench has finished, and at every corner of the row the fault names. The pump fault named
bandwidth_high, so the model bench ran again at tt, ss and ff, at ss with its noise estimate: 18
CPU minutes on a host of that kind, where the whole fault phase had about 17 minutes left. Before
it, the lock bench (its settling run 96 cycles before the 32 measured) and the loop at ff (every
run at 2.5 ps) were the longest benches, and each run of the whole-loop deck spent about a minute
on gmin stepping in its operating point.

## Fix
- The pump fault is judged on a bench of seconds: pump_params runs the model bench's own pump deck
  and holds the pump's currents at N = 12, 14 and 16 over the window and the hold levels to the
  committed parameter set within 1% (row pump_params_current). The fault moves them by 78% at tt;
  the model bench's bandwidth_high still moves past its limit at ff with it.
- The lock bench settles for as long as the linear model needs to move its mean error by at most
  1 ps across the measured window (doc/notes/lock-settling-length.md).
- The transient decks of the lock and loop benches find their operating point by source stepping,
  and a deck where that fails runs again with gmin stepping (the settling run at ff at -40 C did).
- The loop at ff starts at 2.5 ps, where it always ended (doc/notes/loop-ff-step.md).

## Run
Clean-clone `.ci/run` at 70339c5 on a machine of 8 cores, empty HOME: SIGNOFF OPEN (random_jitter
pending) in 93 minutes on the wall, the benches 79 and the faults' reruns 14. The pump fault failed
pump_params_current at 67.9%, 78.1% and 85.7% (ss, tt, ff) in 0.2 CPU minutes a corner. The loop at
ff started at minute 15 and ended the benches; its settling run's operating point failed by source
stepping and passed by gmin stepping on the second try. Every figure of the rows equals that of the
run at 835c658 but the lock bench's (phase 2.185 ps against 1.107, drift 0.481 ps against 0.016,
after 57 settling cycles against 96), the model's, whose band table moved by at most 0.28%, and the
loop bench's at tt, where the operating points by source stepping moved the spur from -78.85 to
-78.81 dBc and the window drift from 0.196 to 0.182 ps. The CPU minutes are in the README's bench
time. A second clean-clone run at c05f555, which changed only documents and time-outs, ended the
same way in 82 minutes (benches 72, faults 10).

The benches still take about 190 CPU minutes at the speed of the machine that ran 835c658, against
150, and the loop at ff about 29 against 25: the loop benches at 2.5 ps and the lock bench are what
is left to cut.
