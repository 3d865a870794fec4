# Charge pump and loop filter: operating point lost at -40 C

## Cause

The first pump switched each leg with a device between its source and its cascode, as planned.
While a switch is open, the cascode source above it has no path but two off devices. At 125 C their
leakage defines the node, but at -40 C the conductance falls far below the solver's tolerance, and the
operating point and the DC sweeps went to NaN at ff and slow-cold (ngspice reported trouble at ibias).
The middle nodes of the NOR in the leg decode and of the NANDs in the hold decode behaved the same way
once they passed a degraded level.

## Fix

- The cascodes are the switches. Each leg has an on cascode to vctrl and an off cascode to the buffer
  node, and their gates swing between the cascode bias and the off rail. Node a under the cascodes is
  always held by the cascode that conducts, and the window gains the drop of the switch.
- A disabled leg (s1 s0 below 1x) keeps both cascodes off and its source on, so its node a sits at the
  rail instead of floating.
- The leg and hold decodes are pass-gate logic with every node driven.
- Bench decks that hold several pumps still need a shunt to ground on every node at -40 C
  (`.options rshunt=1e10`). The pump bench takes its leakage figure from two shunt values and
  extrapolates to none.
