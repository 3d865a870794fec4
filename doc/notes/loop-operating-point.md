# Whole-loop operating point

## Cause
The first whole-loop deck found no operating point. Gmin and source stepping failed on the
floating inner nodes of the ring's MOS capacitors, on dynamic nodes of the dividers and on the
unused thermal nodes of the kit's devices. rshunt of 1e12 was not enough for the whole deck.

## Fix
`.options rshunt=1e9` (1 nS on every node, 0.35 nA at mid-supply). The ring starts from a step
through 1 fF onto stage 1, as in the osc bench, since an .ic split on a stage stalls the
operating point.
