# bias_gen: operating point and start-up transient at -40 C

## Cause

- At -40 C the kit's FinFETs carry so little current when off that a node between two off devices
  is left undetermined. A two-device PMOS stack with both gates at vdd came out at -58 kV in the
  operating point at ff -40 C, and at 0.68 V at tt. Every mirror leg in bias_gen is such a stack
  when enable is low, so the disabled operating point failed or landed on nonsense, and the
  transient that starts from it stopped at the enable edge on a time step too small. gmin and
  rshunt of 1 TOhm did not help.
- With the operating point fixed, the start-up transient still stopped on a time step too small a
  few tens of picoseconds after the enable edge, at some corners and not others, depending on small
  changes of the circuit. Removing any one of several devices that switch at the edge (the ladder
  switch, the start-up detector, the disable switches) made it pass. The nodes involved carried only
  the 0.15 fF wire load while 12-fin or start-up devices slewed them within a few picoseconds.

## Fix

- The testbench sets `.options rshunt=1e10`, 10 GOhm from every node to ground, which draws under
  0.1 nA a node and moves no reported figure. Any deck that solves bias_gen with enable low at
  -40 C needs the same.
- The enable pin drives one minimum inverter, and a second inverter drives the disable switches.
  The drain of the ladder switch carries 5 fF and the detector nodes su1 and kick 2 fF each.
- The start-up transient is limited to 0.2 ns steps. At 1 ns and 2 ns it still fails at -40 C.
- The start-up transient passes at tt, ss, ff, slow-cold, fast-hot and at tt -40 C and 125 C.
