# Charge pump: PMOS lines rejected by ngspice

## Cause

The kit's devices are compiled Verilog-A models loaded through OSDI, and ngspice takes an OSDI device
only from an instance line whose name starts with N. Lines named P... were read as another element
type, so every PMOS came up with "model type mismatch" and the run stopped with an empty netlist.

## Fix

Every transistor line starts with N, and PMOS names start with Np (for example Npsrc6).
