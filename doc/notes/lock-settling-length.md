# Lock bench: settling run longer than the loop needs

## Cause
The lock bench took 32.1 CPU minutes at tt in the CI run at 835c658, over the 25 a bench may take.
Its settling run held 96 reference cycles before the 32 measured ones, the floor the first review
set when the preset could be 2 mV off, and it is 90% of the bench. The forced runs, the preset
runs and the operating points take the rest. In that run the loop ended 1.1 ps from the reference
with 0.016 ps of drift between the last two blocks of 16, against the rows' 50 ps and 2 ps. The
preset now takes the last secant step, so it is much nearer than 2 mV.

## Fix
- The forced runs go on until the secant step is under 0.3 mV (1 mV before), which took no extra
  run at tt.
- The settling run lasts until the linear model, at the gain the forced runs measured and started
  with the bench's 25 ps phase error and a preset up to 0.3 mV off either way, moves its mean
  error by at most 1 ps, half the row's limit, between the last two blocks of 16. At tt that is
  57 cycles before the 32 measured, 89 in all against 128.
- The run still starts from the locked loop's own operating point with a 25 ps phase error, and
  the rows and their limits are unchanged, so a loop that settles slower than its model fails
  lock_typical_held.

## Run
`signoff sim signoff/lizard_quad.toml lock --corner tt` on the working tree (schematic), on a
machine that ran about eleven simulations on its eight cores:

| run | simulated | Newton iterations | time points | transient, s | whole run, s |
|---|---|---|---|---|---|
| forced, band 8 at v_mid | 7 ns | 7912 | 1773 | 94.2 | 135.8 |
| forced, secant step | 7 ns | 7913 | 1773 | 93.8 | 137.5 |
| preset, two runs | 1.02 ns each | 1193, 1194 | 285, 285 | 12.7, 14.1 | 72.4, 83.6 |
| settling, 57 + 32 cycles | 360 ns | | | | |

The settling run had reached 278 ns after 75 minutes when we stopped, so this change has no
measured CPU total and no row figures yet. From its 89 cycles against 128 we expect about 23 CPU minutes at
the CI run's speed, under the 25 a bench may take but not under 20. The operating points are a third of each short run's time here (doc/notes/loop-ff-step.md).

## Since
In the clean-clone CI run at 70339c5 the lock bench took 57 settling cycles at tt, then its 32
measured ones: phase 2.185 ps and drift 0.481 ps against the rows' 50 and 2, in 54.6 CPU minutes on
a machine where the unchanged osc, settle and iq benches took 2.2 to 2.3 times their minutes of the
run at 835c658 (about 24 there).
