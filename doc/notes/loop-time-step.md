# Whole-loop deck: what sets the time step

## Cause
The whole transistor deck stopped with "timestep too small" at maximum steps above 4 ps. We read
ngspice's own counts (`rusage all`) on the lock deck at tt before changing anything:

| maximum step | span | time points | rejected | Newton iterations | per point | result |
|---|---|---|---|---|---|---|
| 3 ps | 4 ns | 1368 | 0 | 5604 | 4.10 | finished |
| 3.5 ps | 40 ns | 11584 | 0 | 48774 | 4.21 | finished |
| 4 ps | 40 ns | 10142 | 0 | 44821 | 4.42 | finished |
| 4.5 ps | 4 ns | 473 | 14 | 4290 | | stopped at 1.94 ns |
| 5 ps | 4 ns | 744 | 15 | 7330 | | stopped at 3.46 ns |
| 6, 8, 10 ps | 4 ns | 57 to 238 | 14 | | | stopped within 1.2 ns |

- The step sits at its maximum with no point rejected, so truncation error does not set it.
- Device evaluation is 85% of the run time (load 14.2 s of 16.6 s at 3 ps); the matrix solve is
  0.3 s. About 700 BSIM-CMG devices cost about 3 ms an iteration.
- Above 4 ps a point fails, and the step then falls by 8 each try down to 1e-23 s with no point
  accepted: the matrix turns singular, so no smaller step recovers. The run names a driven input
  (ref_in, vh0) or the clock pin of a flip-flop.
- Gear of order 2, the sparse solver, itl4 = 100, gmin = 1e-10 and looser reltol, abstol or vntol
  fail the same way. The tolerances leave the iterations per point at 4.0 to 4.1.
- The kit cells' extracted wiring is not the cause: with the kit's CDL cells in their place the
  deck fails at 5 ps as well.

## Fix
The lock and loop decks run at a 4 ps maximum step, 25% fewer points than at 3 ps. The forced-vctrl
runs are 7 ns long, enough for one whole feedback period after the divider's power-up edges.

At ff a run stalls at 4 ps as soon as the ring's first edges reach the converters and the divider
(0.2 ns), and the ring decks of the osc and model benches keep 3 ps for the same reason. The loop
run at ff also stalled at 3 ps, at 27.7 ns, so a run that stalls is run once more at 2.5 ps, and
both attempts count in the bench's time. Gear of order 2, xmu = 0.45, the sparse solver, no kick
and no start state all stalled at ff within 2.5 ns at 3 or 4 ps.

The lock bench at tt takes 20.4 CPU minutes (1225 s, clean-clone CI run), against 45.4 in the first
release.
