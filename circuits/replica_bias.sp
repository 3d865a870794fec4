.subckt replica_bias vbp vswing nbias vfine b3 b2 b1 b0 en vdd vss

* HALF-CELL REPLICA
* The low side of a fully switched delay cell: both of its pull-down devices at vdd.
Nrl rep vbp vdd vdd pmos_lvt l=40n nfin=28 $ as the delay-cell load
Rrl rep vdd {4.7k*rscale}
Nri rep vdd rtail vss nmos_lvt l=20n nfin=64 $ as the delay-cell input device
Nrx rep vdd rtail vss nmos_lvt l=20n nfin=32 $ as the delay-cell cross-coupled device

* REPLICA TAIL
* Every leg from nbias has an enable switch, as in the delay cell.
Nsfix rtail en lfix vss nmos_lvt l=20n nfin=76 $ as the delay cell
Nfixa lfix nbias mfix vss nmos_lvt l=40n nfin=38 $ as the delay cell
Nfixb mfix nbias vss vss nmos_lvt l=40n nfin=38 $ as the delay cell
Ns3 rtail b3 l3 vss nmos_lvt l=20n nfin=28 $ as the delay cell
Nb3a l3 nbias m3 vss nmos_lvt l=40n nfin=56 $ as the delay cell
Nb3b m3 nbias vss vss nmos_lvt l=40n nfin=56 $ as the delay cell
Ns2 rtail b2 l2 vss nmos_lvt l=20n nfin=14 $ as the delay cell
Nb2a l2 nbias m2 vss nmos_lvt l=40n nfin=28 $ as the delay cell
Nb2b m2 nbias vss vss nmos_lvt l=40n nfin=28 $ as the delay cell
Ns1 rtail b1 l1 vss nmos_lvt l=20n nfin=7 $ as the delay cell
Nb1a l1 nbias m1 vss nmos_lvt l=40n nfin=14 $ as the delay cell
Nb1b m1 nbias vss vss nmos_lvt l=40n nfin=14 $ as the delay cell
Ns0 rtail b0 l0 vss nmos_lvt l=20n nfin=4 $ as the delay cell
Nb0a l0 nbias m0 vss nmos_lvt l=40n nfin=7 $ as the delay cell
Nb0b m0 nbias vss vss nmos_lvt l=40n nfin=7 $ as the delay cell
Nsfine rtail en lfine vss nmos_lvt l=20n nfin=36 $ as the delay cell
Nfine lfine vfine vss vss nmos_lvt l=40n nfin=9 $ as the delay cell

* AMPLIFIER
Nap am rep atail vss nmos_lvt l=40n nfin=256 $ 256 fins: 250 uA at 1 uA/fin, 6 mS at gm/ID 24, sizing tables tt L40
Nan ao vswing atail vss nmos_lvt l=40n nfin=256 $ as Nap
Nma am am vdd vdd pmos_lvt l=40n nfin=128 $ 128 fins: 250 uA near 2 uA/fin, so ao reaches vdd - 0.1 V
Nmo ao am vdd vdd pmos_lvt l=40n nfin=128 $ as Nma
Nsat atail en at vss nmos_lvt l=20n nfin=100 $ enable switch, fins as its leg
Nat at nbias vss vss nmos_lvt l=40n nfin=100 $ 500 uA, 50 units of nbias
Cc ao vss {4p*cscale}

* LEVEL SHIFT
* The loads need vbp down to 0.08 V at ss, below the amplifier's output range.
Nsf vdd ao vbp vss nmos_lvt l=40n nfin=128 $ 128 fins: 30 uA in weak inversion, shifts down about 0.23 V
Nssb vbp en sb vss nmos_lvt l=20n nfin=24 $ enable switch, four times its leg: vbp comes down to 0.08 V
Nsb sb nbias vss vss nmos_lvt l=40n nfin=6 $ 30 uA

* WIRE LOAD
Cw_vbp vbp vss {cwire}
Cw_rep rep vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_am am vss {cwire}
Cw_ao ao vss {cwire}
Cw_atail atail vss {cwire}
Cw_at at vss {cwire}
Cw_sb sb vss {cwire}
Cw_lfix lfix vss {cwire}
Cw_mfix mfix vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_lfine lfine vss {cwire}
.ends
