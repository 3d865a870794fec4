# outpath testbench: operating point and device names

## Cause

- The bench holds eight converter chains, each with two latches, and a TSPC divider. Their DC
  operating point did not converge (gmin and source stepping failed, nodes went to NaN), and a
  failed point cost 100 s of CPU before the transient aborted. A chain with the divider alone
  converged only with the initial Newton step left out.
- ngspice reads an instance whose name starts with P as a coupled transmission line, so our first
  PMOS lines (Pap and so on) were rejected. The kit's devices must be named N..., whatever their
  type.

## Fix

The transient starts from zero (`uic`) and every figure is measured after 3 ns, when the coupling
capacitors have settled (their time constant is well under 1 ns). Input capacitance therefore comes
from the charge through the 1 kOhm source resistors over one rising and one falling edge, and not
from an AC analysis, which would need the operating point. Every transistor is named Np... or Nn....
