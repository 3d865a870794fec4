# Osc bench: operating points that fail at -40 C

## Cause
With the hold followers in bias_gen, two points of the osc bench at ff (band 3 and band 4 at
vdd - 0.22 V) found no operating point, neither with trap nor in the gear retry at half the step:
gmin and source stepping failed (clean-clone CI run). The model bench had met the same at -40 C
on its own ring points, where the same deck a millivolt away converges.

## Fix
A point that still fails after the gear retry is run again 1 mV, then 2 mV, inside the window.
That can only narrow the bands the bench reports. The bench prints how many points it moved
(nudged_runs); at ff it moved those two by 1 mV.
