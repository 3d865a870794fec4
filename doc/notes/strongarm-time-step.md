# strongarm: runs that stop at a latch

## Cause

Decks with the comparator stopped on "timestep too small" in three ways, all with steps far
above the latches' own time constants of a few picoseconds.

- The operating point leaves the held-decision latch at its balance point. With trap and a
  20 ps largest step the latch's two nodes rang, changing sign and growing at every step, until
  no step converged (0.14 to 0.2 ns into the run; 9 of 16 seeds of a staircase deck at tt, with
  chgtol=1e-17).
- With the default chgtol of 10 fC the truncation error does not see femtofarad nodes, and steps
  of 10 ps and more crossed the decision. At ff one run accepted a point with hi at 13 V and
  stopped two steps later.
- After steps of 200 ps and more, the first step at a strobe edge or a source breakpoint met a
  singular matrix (KLU names an internal node of a device with equal drain and source voltage,
  such as a trim capacitor), and no smaller step recovered. With a 200 ps largest step all 16
  seeds of the decision deck stopped at 35.96 ns, with KLU and with the sparse solver.
- At 0.32 vdd the input pair works in weak inversion and the latch regenerates slowly. With
  gear, chgtol=1e-17 and the default trtol, the step reached 12 ps inside the regeneration and
  3 of 8 seeds at tt and 6 of 8 at ff stopped there.

## Fix

Every deck with a strongarm uses gear, `chgtol=1e-17`, `trtol=1`, a largest step of 100 ps, and
`.ic` on the held latch (s low, sb high), which only picks one of its two stable states. With these settings:

| deck | largest step | runs | corners | stopped |
|---|---|---|---|---|
| staircase, strongarm alone, 0.32 to 0.68 vdd | 50 ps | 199 | tt, ss, ff | 0 |
| staircase at 0.32 vdd | 100 ps | 16 | tt, ff | 0 |
| staircase at 0.32 vdd | 200 ps | 16 | tt, ff | 1 (ff) |
| duty_det decisions at every code | 100 ps | 48 | tt, ss, ff | 0 |
| vc_monitor ramp | 100 ps | 48 | tt, ss, ff | 3 (ff) |

The three vc_monitor runs that stopped had a strobe within microvolts of a trip, where the latch
regenerates for hundreds of picoseconds from a tiny imbalance and the step grows to 19 ps inside
the regeneration; a second run of one of them at 20 ps stopped at the same strobe. A run that
stops is therefore run again with its ramp moved by half a step, which took two of the three
through, and then at 4 ps, which took the third. Every attempt counts in the bench's time.

With `chgtol=1e-16` a vc_monitor run took about half the time, but 5 of 12 runs stopped at
trtol=1 (one of them again at 20 ps), and all 12 at trtol=3.
