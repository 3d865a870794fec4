# pfd: transistor instance names

## Cause

The first ref_buf netlist named its PMOS devices with a leading P. ngspice reads P as a coupled
transmission line, so the run stopped with "Unable to find definition of model" on every PMOS.

## Fix

Every kit transistor in ref_buf and pfd is now instantiated with a leading N (for example `Npin`
for a pmos_lvt device). The model name alone sets the polarity.
