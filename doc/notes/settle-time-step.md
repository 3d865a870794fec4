# Settle bench stops at a PFD reset

## Cause
The settling deck has no ring, so we let the time step grow between reference edges (largest
step 100 ps). Runs then stopped on "timestep too small" a few picoseconds after a PFD reset,
mostly at ff, and never twice at the same place when the starting phase moved by a few
picoseconds. A fixed feedback source in place of the stand-in stopped the same way, so the
stand-in was not the cause.

The likely cause is the charge tolerance. At ff the PFD drives up and dn with edges of about
5 ps, and ngspice's default chgtol of 10 fC is far above the charge of a femtofarad node (0.15 fF
of wire at 0.7 V holds 0.1 fC), so the truncation error does not see these edges and steps of
5 ps and more cross them. The failing point took 100 Newton iterations at every step that
followed, down to 1e-22 s. We did not confirm the mechanism beyond the runs below.

Things that did not help or cost too much:
- Breakpoints every 10 ps around each reference edge: 10 of 10 short ff runs, started 3.4 ps
  apart, still stopped with trap, and 7 of 10 with gear. With gear and trtol=1 as well, the full
  ff run stopped at 5.17 ns. Gear with the breakpoints did finish the full runs at tt and ss.
- A largest step of 5 ps everywhere: the full ff run stopped at 1.17 ns with gear and at 9.05 ns
  with trap. With 2.5 ps or 3 ps the first 5 cycles at ff finished, at about 3 CPU s a reference
  cycle, which would put the ff run over its budget.

## Fix
The settling deck sets `chgtol=1e-17` (0.01 fC), keeps trap and KLU and allows 100 ps steps.
The edges now set the step and it grows again between them. Ten short runs at ff and ten at
tt, started 3.4 ps apart, all finished, and so did the full runs at tt, ss and ff: about 23,000
accepted and 6,000 to 7,300 rejected time points for 128 to 144 reference cycles, 94 CPU s for
the settling run at ff.
