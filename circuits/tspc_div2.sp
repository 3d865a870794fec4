.subckt tspc_div2 in out vdd vss

* PRECHARGE STAGE
Np1 a1 q3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: 24 uA at ss (sizing tables, L20) charges 0.3 fF in a few ps
Np2 n1 in a1 vdd pmos_lvt l=20n nfin=1  $ 1 fin: one fin on every clocked gate keeps the load on div_buf small
Nn1 n1 q3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* EVALUATE STAGE
Np3 n2 in vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: precharges n2 while in is low
Nn2 n2 n1 b2 vss nmos_lvt l=20n nfin=1  $ 1 fin
Nn3 b2 in vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* OUTPUT STAGE
Np4 q3 n2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: q3 drives only Np1, Nn1 and the buffer
Nn4 q3 in b3 vss nmos_lvt l=20n nfin=1  $ 1 fin
Nn5 b3 n2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* BUFFER
* q3 floats while in is low, so it is buffered before it leaves the cell.
Npout out q3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: load is the 2-fin clock inverter of div678
Nnout out q3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin

Ca1 a1 vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cb2 b2 vss {cwire}
Cq3 q3 vss {cwire}
Cb3 b3 vss {cwire}
Cout out vss {cwire}
.ends
