* ports: vctrl v_mid nbias vswing b3 b2 b1 b0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
.subckt ring vctrl v_mid nbias vswing b3 b2 b1 b0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss

* ENABLE
* The pin sees one minimum inverter; the second drives the tails' switches.
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, the only load on the pin
Nnenb enb en vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, the only load on the pin
Npenr enr enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: about 35 fF of switch gates at 50 aF a fin, static
Nnenr enr enb vss vss nmos_lvt l=20n nfin=2 $ 2 fins

* BAND GATES
* Enable low takes every band bit low, so no band leg conducts while the part is off.
Nng3 b3 enr g3 vss nmos_lvt l=20n nfin=1 $ pass gate, static
Npg3 b3 enb g3 vdd pmos_lvt l=20n nfin=1 $ pass gate, static
Nzg3 g3 enb vss vss nmos_lvt l=20n nfin=1 $ holds the gated bit low while disabled
Nng2 b2 enr g2 vss nmos_lvt l=20n nfin=1 $ as Nng3
Npg2 b2 enb g2 vdd pmos_lvt l=20n nfin=1 $ as Npg3
Nzg2 g2 enb vss vss nmos_lvt l=20n nfin=1 $ as Nzg3
Nng1 b1 enr g1 vss nmos_lvt l=20n nfin=1 $ as Nng3
Npg1 b1 enb g1 vdd pmos_lvt l=20n nfin=1 $ as Npg3
Nzg1 g1 enb vss vss nmos_lvt l=20n nfin=1 $ as Nzg3
Nng0 b0 enr g0 vss nmos_lvt l=20n nfin=1 $ as Nng3
Npg0 b0 enb g0 vdd pmos_lvt l=20n nfin=1 $ as Npg3
Nzg0 g0 enb vss vss nmos_lvt l=20n nfin=1 $ as Nzg3

* BIAS
Xtune vctrl v_mid nbias vfine enr vdd vss tune_vi
Xrep vbp vswing nbias vfine g3 g2 g1 g0 enr vdd vss replica_bias

* STAGES
* Stage 1 takes stage 4 crossed, the one inversion of the ring.
X1 s4n s4p s1p s1n vbp nbias vfine g3 g2 g1 g0 enr vdd vss delay_cell
X2 s1p s1n s2p s2n vbp nbias vfine g3 g2 g1 g0 enr vdd vss delay_cell
X3 s2p s2n s3p s3n vbp nbias vfine g3 g2 g1 g0 enr vdd vss delay_cell
X4 s3p s3n s4p s4n vbp nbias vfine g3 g2 g1 g0 enr vdd vss delay_cell

* DUMMY CONVERTERS
* Stages 1 and 3 drive the I and Q converters outside the ring. Stages 2 and 4 get the
* converter's front end with its trim at 1000, so the four stages see equal loads. The output
* stage's gates behind it (6 fins at about 55 aF) stay as fixed capacitance. The trim's top bit
* comes from enr, so the dummies' ladders sit at code 0 while disabled, which draws 2.6 uA a front
* against 4.1 uA at code 8 at tt.
Xd2 s2p s2n d2p d2n enr vss vss vss enr enb vdd vss dse_front
Xd4 s4p s4n d4p d4n enr vss vss vss enr enb vdd vss dse_front
Cd2p d2p vss 0.33f
Cd2n d2n vss 0.33f
Cd4p d4p vss 0.33f
Cd4n d4n vss 0.33f

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_enr enr vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vfine vfine vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_s2p s2p vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_s3p s3p vss {cwire}
Cw_s3n s3n vss {cwire}
Cw_s4p s4p vss {cwire}
Cw_s4n s4n vss {cwire}
.ends ring
