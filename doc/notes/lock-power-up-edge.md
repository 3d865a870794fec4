# lock: a power-up feedback edge taken as the loop's

## Cause

The lock bench at tt failed in the CI run at 8b4e413 (schematic): "two feedback edges within half
a period of the reference edge at 1.878 ns". The bench pairs feedback edges from a quarter period
before the first reference edge on. The divider's one power-up edge in the forced run came at 0.901 ns, and
the hold, which keeps the PFD reset over it, ends 0.1 ns later. The lock bench starts its reference
25 ps ahead of the first regular feedback edge, so its first edge came at 1.878 ns, and the
quarter-period mark at 0.878 ns fell 23 ps before the power-up edge. The loop bench, which starts
at zero phase error, kept its mark 2 ps past it.

## Fix

Feedback edges before the hold's release are dropped as well: the PFD was held over them and the
loop never saw them.
