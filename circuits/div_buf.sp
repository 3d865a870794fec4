.subckt div_buf in out vdd vss
Npb out in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the 8 fins of TSPC clock gates
Nnb out in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Npb, 1 uW at 4 GHz

* WIRE LOAD
Cwout out vss {cwire}
.ends
