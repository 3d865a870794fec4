.subckt div678_flop d ck ckb q vdd vss

* MASTER
Npm1 d ck m vdd pmos_lvt l=20n nfin=1  $ 1 fin: the counter still divides with an 8 GHz clock at ss
Nnm1 d ckb m vss nmos_lvt l=20n nfin=1  $ 1 fin: pass gate
Npm2 mb m vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives only the slave pass gate and the keeper
Nnm2 mb m vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Npm3 km mb vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper, on while the clock is high
Npm4 m ckb km vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nnm4 m ck jm vss nmos_lvt l=20n nfin=1  $ 1 fin
Nnm3 jm mb vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* SLAVE
Nps1 mb ckb s vdd pmos_lvt l=20n nfin=1  $ 1 fin: pass gate
Nns1 mb ck s vss nmos_lvt l=20n nfin=1  $ 1 fin: pass gate
Nps2 q s vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: fan-out of two gates and the keeper
Nns2 q s vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Nps3 ks q vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper, on while the clock is low
Nps4 s ck ks vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nns4 s ckb js vss nmos_lvt l=20n nfin=1  $ 1 fin
Nns3 js q vss vss nmos_lvt l=20n nfin=1  $ 1 fin

Cm m vss {cwire}
Cmb mb vss {cwire}
Ckm km vss {cwire}
Cjm jm vss {cwire}
Cs s vss {cwire}
Cks ks vss {cwire}
Cjs js vss {cwire}
Cq q vss {cwire}
.ends

.subckt div678 in s1 s0 fb vdd vss

* CLOCK BUFFERS
Npc1 ckb in vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives 20 one-fin gates and wire, about 1 fF
Nnc1 ckb in vss vss nmos_lvt l=20n nfin=2  $ 2 fins
Npc2 ck ckb vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: same load as ckb, so both edges stay close
Nnc2 ck ckb vss vss nmos_lvt l=20n nfin=2  $ 2 fins

* MODE DECODE
* m6 is high for divide by 6 (s1 s0 = 00)
Npd1 dm s1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static select, speed does not matter
Npd2 m6 s0 dm vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nnd1 m6 s1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Nnd2 m6 s0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* JOHNSON FEEDBACK
* d0 = not((q2 or s1) and (q3 or m6)) feeds back q2 (divide by 6), q3 (divide by 8) or q2 and q3
* (divide by 7)
Npf1 f1 q2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: two-high stacks, 24 uA a fin at ss (sizing tables, L20)
Npf2 d0 s1 f1 vdd pmos_lvt l=20n nfin=1  $ 1 fin
Npf3 f2 q3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin
Npf4 d0 m6 f2 vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nnf1 d0 q2 f3 vss nmos_lvt l=20n nfin=1  $ 1 fin
Nnf2 d0 s1 f3 vss nmos_lvt l=20n nfin=1  $ 1 fin
Nnf3 f3 q3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Nnf4 f3 m6 vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* LOCKUP BREAKER
* Flop 2 loads q1 and (q0 or q2) in place of q1. This leaves every state of the three counts
* alone and steers the closed loops of 2 states (divide by 6) and 8 states (divide by 8), which
* a plain twisted ring has, back into the count. The flop then holds the complement, so q2 is
* taken through an inverter.
Npg1 g1 q0 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: OAI21
Npg2 d2b q2 g1 vdd pmos_lvt l=20n nfin=1  $ 1 fin
Npg3 d2b q1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nng1 d2b q1 g2 vss nmos_lvt l=20n nfin=1  $ 1 fin
Nng2 g2 q0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Nng3 g2 q2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin
Npg4 q2 q2b vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin
Nng4 q2 q2b vss vss nmos_lvt l=20n nfin=1  $ 1 fin

* COUNTER
Xflop0 d0 ck ckb q0 vdd vss div678_flop
Xflop1 q0 ck ckb q1 vdd vss div678_flop
Xflop2 d2b ck ckb q2b vdd vss div678_flop
Xflop3 q2 ck ckb q3 vdd vss div678_flop

* RETIMING
* fb is q0 one clock later, so its rising edge follows a rising edge of in and nothing else
Xflopfb q0 ck ckb fb vdd vss div678_flop

Cckb ckb vss {cwire}
Cck ck vss {cwire}
Cdm dm vss {cwire}
Cm6 m6 vss {cwire}
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cd0 d0 vss {cwire}
Cg1 g1 vss {cwire}
Cg2 g2 vss {cwire}
Cd2b d2b vss {cwire}
Cq0 q0 vss {cwire}
Cq1 q1 vss {cwire}
Cq2b q2b vss {cwire}
Cq2 q2 vss {cwire}
Cq3 q3 vss {cwire}
Cfb fb vss {cwire}
.ends
