# pfd: reset pulse width

## Cause

The first cut detected both outputs high with a NOR of the flip-flop QN outputs, followed by three
1-fin L = 40 nm inverters and a kit AND2. Up and dn were then both high for 94 ps at tt and 130 ps
at ss. The kit DFFASRHQNx1 alone takes 49 ps from resetn to QN at tt, and its clock-to-QN is 40 ps,
so a 40 ps both-high pulse cannot be reached with this flip-flop. Even the shortest possible
reset path (two gates) adds up to about 75 ps from the stage delays measured at tt.

## Fix

The reset path is now a NAND of the buffered outputs, one 2-fin inverter and a NOR2x1 that also
takes the hold inputs. From the later flip-flop output to resetn this is 37 ps at tt (28 ps at ff,
51 ps at ss), and the both-high pulse is 85 ps at tt. The pump charge stays linear in the phase
error down to zero lead, so no dead zone is left. The loop model must take the pulse width from
the bench at each corner, not the 40 ps of the loop budget.
