# Model bench time

## Cause
The model bench took 5.4, 8.5 and 6.1 CPU minutes at tt, ss and ff in the CI run at 835c658, and
its rerun under the pump fault 4.9, 7.7 and 5.4. We reran it at ss
(`signoff sim signoff/lizard_quad.toml model --corner ss` at 42e72b3, schematic) and read each
deck's counts and time points:

| part | runs | time points | share of the block part |
|---|---|---|---|
| band table, 16 bands at 5 points | 80 | 51,917 | about 70% |
| vctrl step for Kvco and the replica pole, 2 ps steps | 1 | 3,866 | about 10% |
| divider delay, 1 ps steps | 1 | 12,060 | about 8% |
| PFD, hold levels, pump sweeps | 7 | | the rest |

Device evaluation is 90% of the band table's time, and its operating points 11% of its
iterations, so only simulated time could be cut. Each band point runs 5.5 cycles of the band
plan's guess at 0.85 of it, since the guess is only within 10% at ss and ff. The noise estimate at
ss (720 of the bench's 1470 CPU seconds in this run on a machine that ran every other helper's
benches too) is outside this note.

## Fix
The centre point of every band runs first, as before. The other 64 points are sized from their
band's measured centre along the plan's slope, which puts every point of the committed parameter
sets within 5.2% of its guess, and run 5.5 cycles at 0.92 of it. The time step still comes from the
plan, so it does not move with the guess. A point that gives too few cycles still runs once more at
twice the length.

## Run
The same bench at ss on the working tree with this change (schematic) ran its band table in
49,293 time points against 51,917, 5% fewer, for about 0.2 CPU minutes of each model run at the
CI run's speed. Its fresh parameter set differs from the committed one by 0.003% (the band table;
every other value is the same), against 0.00% before, so the fit is unchanged. The run then timed
out in its noise estimate at the 34 wall minutes it had, since the machine ran about eleven
simulations on eight cores, so it gave no CPU total.

The change is small. The band table is most of the bench, and only fewer points or shorter
measured cycles would cut it further, which would change what the model is fitted from.
