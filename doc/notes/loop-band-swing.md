# loop: a preset band search that swung between two bands

## Cause

At ff the loop bench's forced runs at v_mid read 3.885 GHz in band 7 and 4.120 GHz in band 8
(`signoff sim` on the tree before 5bf9d5f, schematic). Rounding each error over the 0.23 GHz band
step sent band 7 to band 8 and band 8 back to 7, so the search spent all four of its band runs and
ended on band 7 with band 8's frequency as the first point of the vctrl search. That search needed
three more runs to reach 4.0 GHz, seven forced runs in all at 2.5 ps.

## Fix

A band search that points back at a band it has run keeps the nearer of the two, with its own run
as the first point. The CI run at 40489b9 took four forced runs at ff and locked band 7 at
0.4257 V.
