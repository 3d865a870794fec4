# Charge pump: reset-pulse charge from unequal cascode drivers

## Cause

With gate-switched cascodes, the up and down currents start when their cascode gates cross. The first
drivers were single inverters for the six-leg group and series gates for the enable of legs 7 and 8,
and the PMOS up gates fell sooner than the NMOS down gates rose. Each 40 ps reset pulse then left
0.25 to 0.41 fC on vctrl, a static offset of 3 to 5 ps.

## Fix

Every leg group now has the same gate (a NOR on the vcn rail for down, a NAND on the vcp rail for up)
with fins in proportion to its legs, and the six-leg group carries its enable devices tied on and off.
A sweep of the driver sizes at tt, ss, ff and slow-cold set the up NAND at 1 fin a leg against 2 fins a
leg in the down NOR. The pump bench now reads 0.05 to 0.07 fC a cycle at tt, ss, ff and slow-cold,
a static offset of 0.7 to 1.0 ps.
