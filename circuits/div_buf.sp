.subckt div_buf in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cw1 out vss {cwire}
.ends
