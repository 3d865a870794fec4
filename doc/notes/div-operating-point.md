# Divider operating point

## Cause

With in held at a level, several nodes of tspc_div2 have no DC path (q3 and n2 float with
in high, n1 with q3 low), and every flop of div678 is a bistable loop. tspc_div2 alone
converged by source stepping, div678 alone by gmin stepping, but the two together failed
gmin stepping, source stepping and the transient fallback at tt. `.options rshunt=1e12`
did not help.

## Fix

- The div testbench skips the operating point (tran with uic) and sets every flop and
  dynamic node with .ic, which is the power-up case the counter has to survive anyway.
- A deck that needs an operating point with the divider in it converges with
  `.options rshunt=1e10` (checked at tt with the full divider and a 4 GHz clock, which then
  divided by 14 as set). That shunt leaks 35 pA at 0.35 V on every node.
