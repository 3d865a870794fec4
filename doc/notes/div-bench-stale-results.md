# div testbench: results lost or stale between runs

## Cause

The first version of benches/div.sp failed in three ways while the circuit was correct:

- Every tran opens a new plot, so vectors made with let in an earlier run were gone when
  the results were printed, and ngspice printed warnings in their place.
- The fmax sweep used measures of the `when` kind. Where the prescaler stops dividing such a
  measure finds nothing and keeps the value from the previous point, and signoff voids the
  run because the name is used again.
- The first fb rise after power-up comes from the start-up sequence, not from the count,
  so the period from the second to the third rise read 6 in place of 16.

## Fix

Results that must outlive a run are kept in shell variables (set). The sweep counts the
rises of the half-rate output on the waveform inside a window of 16 input periods, so
nothing can fail and leave an old value. The ratio is judged from the third fb rise on,
each period on its own, and a measure that finds nothing leaves a sentinel that makes the
printed figure wrong rather than stale.
