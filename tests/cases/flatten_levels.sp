.subckt top a y en vdd vss
Xmid a m en vdd vss mid
Xbuf m y vdd vss inv                   $ a cell below the levels
Ctop y vss 1f
.ends top
.subckt mid in out en vdd vss
Nsw in en out vss nmos_lvt l=20n
+ nfin=2
* a comment line
Xcell out mid_node en vdd vss inv
Rtie mid_node vdd {10k*rscale}
.ends mid
