# Whole-loop deck stalls above a 4 ps step

## Cause
The whole transistor deck stopped with "timestep too small" at maximum steps of 5 ps and more,
often within the first nanoseconds and at a node that barely moves (a band bit, ref_in, enable).
Static inputs driven through 1 kOhm onto a few gates make femtosecond time constants, and the
trapezoidal step rang on them. Without those resistors it still failed near 3 ns at 5 ps, so
the inputs are not the only cause. At 2.5 ps and 3 ps every run we made finished.

## Fix
- Static control levels are driven straight from their sources; the reference and the hold bits
  keep their source resistance and get 5 fF of pad capacitance.
- The settling run uses a 3 ps maximum step, the loop run 2.5 ps. The plan asked for 5 ps while
  settling and 1.25 ps in a measured window; the lock run takes about 40 CPU minutes at 3 ps.
