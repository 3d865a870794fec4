# pfd: output drive for the pump switches

## Cause

The first drivers (2-fin inverters and a 2-fin pass gate) were sized against a stand-in load of a
few 2-fin gates. With the charge pump connected, up and upb each see 24 PMOS switch fins and dn and
dnb 16 NMOS fins (about 1.3 and 0.9 fF), and up lagged upb by 9 ps on its falling edge.

## Fix

The last inverter is 16/13 fins (PMOS/NMOS), the pass gate 5/4 fins and the stage before it
10 fins. The pair skew is 0.8 ps at tt and 1.2 ps at ss. The up and dn drivers are identical, so
the remaining skew comes from the different pump loads: the on and off switches of a leg share a
source node, which couples the two gate edges of each pair.
