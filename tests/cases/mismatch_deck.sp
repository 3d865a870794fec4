mismatch test deck
.include "tests/cases/mismatch_cells.sp"
vdd vdd 0 0.7
vin in 0 0.35
nload out2 out2 0 0 nmos_lvt l=20n nfin=1
xpair in out2 vdd 0 pair
xone in out3 vdd 0 inv
.end
