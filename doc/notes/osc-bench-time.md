# Oscillator bench time

## Cause
- The osc bench took 8.0 CPU minutes at tt and timed out at its 10 minutes on a slower machine.
  It ran 32 points of at least 25 cycles at steps of 3 ps or less, and sized each run from a
  band guess that sat up to 15% below the real frequency, so band 0 ran 33 cycles.
- ngspice's counts (`rusage all`) at tt showed that simulated time sets the cost. Band 0 at
  0.22 V took 6142 time points and 21247 Newton iterations (16 s), band 15 at vdd - 0.22 V 1705
  points and 6895 iterations (5.6 s). No point was rejected, the step sat at its 3 ps maximum
  and device evaluation took 92% of the time.
- Every point needs 3.5 to 4 iterations. abstol of 1e-10, reltol of 2e-3 and vntol of 1e-5 each
  saved under 3% of them, so we kept the default tolerances.

## Fix
- Each run now has 3 cycles to settle and 6 measured, and lasts 11 cycles at 0.85 of the guess.
  The guess is centred on the measured bands (1.8 + 0.225 GHz per band, 0.5 GHz more at the
  window top), which puts every point at all three corners within 8% of it.
- The bench fails when the frequency of the last 3 measured cycles differs from that of the
  first 3 by more than 0.05%.
- From the second cycle on, single periods are within 0.06% of the final frequency, and from the
  sixth within 0.015%, which is also how much the top band's period varies from cycle to cycle
  with the time step. We checked the bench's own run against a run of 150 planned cycles in the same
  deck (`python3 -m benches.osc settling BAND low|high 150`), with the final frequency taken over
  the last 40 cycles:

| corner | point | bench (GHz) | long run (GHz) | difference |
|---|---|---|---|---|
| tt | band 0 at 0.22 V | 1.78316 | 1.78309 | +0.004% |
| tt | band 15 at 0.48 V | 5.66997 | 5.66967 | +0.005% |
| ss | band 0 at 0.22 V | 1.88192 | 1.88187 | +0.003% |
| ss | band 15 at 0.445 V | 5.26067 | 5.26064 | +0.001% |
| ff | band 0 at 0.22 V | 1.67147 | 1.67143 | +0.002% |
| ff | band 7 at 0.515 V | 4.16684 | 4.16668 | +0.004% |
| ff | band 15 at 0.515 V | 5.92216 | 5.92194 | +0.004% |

- The bench reads ngspice's counts of its deck and prints them with its CPU time.

## Still in the figures
Two settings of the deck move the frequency by about 0.1%, more than the shorter runs do. Both
were measured at band 8 and 0.22 V at tt and both are left as they are. The 3 ps step reads
0.07% below a 1 ps step. rshunt of 1 GOhm, which the operating point needs, reads 0.11% below
1 TOhm. Part of that is the 0.37 nA it draws from nbias, 30 uV across the 80 kOhm filter. The loop bench uses the same
step limit and rshunt, so its forced runs agree with this bench.
