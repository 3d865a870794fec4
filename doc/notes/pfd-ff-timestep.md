# pfd: time step too small at ff

## Cause

At ff (-40 C) the testbench ran three times slower than at tt, and some runs stopped with
"Timestep too small" when the hold was released or at other source breakpoints. The hold inputs
were driven through 1 kOhm into a single small gate, a sub-picosecond time constant, and the
default 1 pA absolute tolerance made the solver chase nA-level chatter on quiet nodes.

## Fix

The testbench sets `abstol=1e-10` and puts 2 fF of route capacitance on hold1 and hold0. The ff
run now takes about 80 s instead of 275 s with the same figures to 0.01 ps, and the hold edges
were moved away from the reference edges.
