.subckt inv in out vdd vss
Npu out in vdd vdd pmos_lvt l=20n nfin=4 $ pull-up
Npd out in vss vss
+ nmos_lvt l=20n nfin=1
.ends
.subckt wide in out vdd vss nout=9
Nbig out in vss vss nmos_lvt l=20n nfin={nout}
.ends
.subckt pair in out vdd vss
xa in mid vdd vss inv
xb mid out vdd vss inv
xw in out vdd vss wide nout=16
.ends
