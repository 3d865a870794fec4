# Loop runs start with the hold open

## Cause
The forced-vctrl, preset and loop runs solved their operating point with the hold closed and C1
preset by .ic. The closed v_mid switch then carried the difference between the preset and v_mid
into the bias ladder, which moved v_lo, the reference of every current, and through the 1 us
filters nbias and vswing for the whole run. At ff (v_lo 0.2354 V with the hold open, 0.2573 V in
the forced runs, 0.2671 V with the preset) the forced runs and the loop run saw different rings: the
loop started 70 MHz off, pulled vctrl 40 mV and slipped one output cycle.

With the hold open, the operating point of the whole deck does not converge: the flip-flops of the
PFD and the divider, the converters' latches and the ring give Newton several solutions, and
gmin and source stepping fail at some vctrl values a millivolt apart (tt, vforce 0.3501 V). Guiding
it with .nodeset, on 150 or on 1650 nodes, fails the same way.

## Fix
Every run first solves an operating point with the hold closed to v_mid and vctrl at v_mid. No
current flows through the switch then, so that point carries the open loop's bias. At ss even this
operating point failed once the PFD had its feedback receiver (all nodes NaN after source
stepping); with rshunt at 100 MOhm in place of 1 GOhm it converges at every corner. From it only
the digital nodes and the ring are kept and set as initial conditions of the run. The run's own
operating point, hold open and rshunt as always, then solves the bias, the pump, the filter, tune_vi
and the replica, and the preset goes on C1 alone. The forced runs hold nothing; the loop runs close
the hold only around the divider's power-up edges, after the operating point.

On the same deck at tt with vctrl forced to 0.3544 V, a run started this way gave 4.00012 GHz, and
the run solved with the hold closed gave 4.00152 GHz (forced runs, 7 ns, schematic, before the
hold repair). The loop bench now starts in lock at ff (lock_count 0).
