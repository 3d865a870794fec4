# Lock bench: settling run longer than the loop needs

## Cause
The lock bench took 32.1 CPU minutes at tt in the CI run at 835c658, over the 25 a bench may take.
Its settling run held 96 reference cycles before the 32 measured ones, the floor the first review
set when the preset could be 2 mV off, and it is 90% of the bench. The forced runs, the preset
runs and the operating points take the rest. In that run the loop ended 1.1 ps from the reference
with 0.016 ps of drift between the last two blocks of 16, against the rows' 50 ps and 2 ps. The
preset now takes the last secant step, so it is much nearer than 2 mV, and the phase error of
25 ps settles in about 40 cycles in the linear model at the bench's gain.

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
RESULTS
