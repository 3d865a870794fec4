.subckt dse inp inn out t3 t2 t1 t0 en vdd vss
Xfront inp inn cp cn t3 t2 t1 t0 en enb vdd vss dse_front

* ENABLE
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, static
Nnenb enb en vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, static

* OUTPUT
* The copy on cn keeps the latch nodes equally loaded.
Nptr tr cp vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: with Nntr, out within 0.15% of 50% at code 8 at tt, ss and ff
Nntr tr cp vss vss nmos_lvt l=20n nfin=3 $ 3 fins: fanout under 3 into the output inverter
Npout out tr vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: sharp edge into clk_buf and div_buf
Nnout out tr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as Npout
Nptrd trd cn vdd vdd pmos_lvt l=20n nfin=3 $ as Nptr
Nntrd trd cn vss vss nmos_lvt l=20n nfin=3 $ as Nntr
Npdum outd trd vdd vdd pmos_lvt l=20n nfin=4 $ as Npout, loads trd as out loads tr
Nndum outd trd vss vss nmos_lvt l=20n nfin=4 $ as Nnout

* WIRE LOAD
Cwtr tr vss {cwire}
Cwtrd trd vss {cwire}
Cwout out vss {cwire}
Cwoutd outd vss {cwire}
Cwenb enb vss {cwire}
.ends

* FRONT END
* Also the ring's load dummy on stages 2 and 4, with the trim at 1000, so all four stages see this input.
.subckt dse_front inp inn cp cn t3 t2 t1 t0 en enb vdd vss
* INPUT COUPLING
* The ring swings between vdd - 0.25 V and vdd, far above an inverter's trip point, so each
* input is AC-coupled and its first inverter biases itself through Rf.
Cip inp gp {2f*cscale}  $ 2 fF: several times the gate and wire load on gp
Cin inn gn {2f*cscale}

* FIRST STAGE
* No DC current flows into gp, so its bias is the mean of mp, which follows bp's duty. mp divides
* bp against the trim DAC, so a DAC step moves the bias of gp against the ring's edge. The ring's
* swing follows vdd as the DAC does and its edges take a fixed share of the period, so one code
* moves the duty by about the same share of the period at every corner and frequency.
Rfp mp gp {500k*rscale}  $ 500 kOhm: duty at 1.8 GHz within 0.1% of 4 GHz at tt, a code settles in 2.5 ns
Rfn mn gn {500k*rscale}
Rbp bp mp {50k*rscale}  $ 50 kOhm: a seventh of the 350 kOhm DAC, a code moves duty by 0.5 to 0.6%
Rbn bn mn {50k*rscale}
Npap bp gp vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: gm/ID 12.6 at the trip point, sizing tables tt L20
Nnap bp gp vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 1/sqrt(2) of the 1-fin offset, ring load near 0.42 fF
Npan bn gn vdd vdd pmos_lvt l=20n nfin=2 $ as Npap
Nnan bn gn vss vss nmos_lvt l=20n nfin=2 $ as Nnap

* DISABLE
* With the ring stopped each first-stage inverter would bias itself at its trip point, about 60 uA
* a converter at tt. Enable low pulls gp up and gn down, so bp falls, bn rises and the latch agrees.
* Each node also carries an off device of the other kind, so both see the same leakage when enabled.
Npgpoff gp en vdd vdd pmos_lvt l=40n nfin=1 $ pulls gp up while disabled, long for low leakage
Nngpmatch gp vss vss vss nmos_lvt l=40n nfin=1 $ off, matches the leakage of Nngnoff
Nngnoff gn enb vss vss nmos_lvt l=40n nfin=1 $ pulls gn down while disabled, long for low leakage
Npgnmatch gn vdd vdd vdd pmos_lvt l=40n nfin=1 $ off, matches the leakage of Npgpoff

* TRIM DAC
* R-2R ladders of 350 and 700 kOhm. The p side's open-circuit level is vdd code/16. The n side
* takes the complement bits and ends on vdd, so its level is vdd (16 - code)/16. Both sides move
* the crossing one way, and 1000 leaves them equal.
Nc3p c3 t3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static, under 10 kOhm on against the 1 MOhm ladder
Nc3n c3 t3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as Nc3p
Nc2p c2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ as Nc3p
Nc2n c2 t2 vss vss nmos_lvt l=20n nfin=1 $ as Nc3n
Nc1p c1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nc3p
Nc1n c1 t1 vss vss nmos_lvt l=20n nfin=1 $ as Nc3n
Nc0p c0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ as Nc3p
Nc0n c0 t0 vss vss nmos_lvt l=20n nfin=1 $ as Nc3n
Rpe ap0 vss {700k*rscale}
Rp0 t0 ap0 {700k*rscale}
Rp01 ap0 ap1 {350k*rscale}
Rp1 t1 ap1 {700k*rscale}
Rp12 ap1 ap2 {350k*rscale}
Rp2 t2 ap2 {700k*rscale}
Rp23 ap2 mp {350k*rscale}
Rp3 t3 mp {700k*rscale}
Rne an0 vdd {700k*rscale}
Rn0 c0 an0 {700k*rscale}
Rn01 an0 an1 {350k*rscale}
Rn1 c1 an1 {700k*rscale}
Rn12 an1 an2 {350k*rscale}
Rn2 c2 an2 {700k*rscale}
Rn23 an2 mn {350k*rscale}
Rn3 c3 mn {700k*rscale}

* SECOND STAGE AND LATCH
* Rectification in the first stage moves the bias of gp and gn alike, so each inverter alone
* would skew its duty. The latch, as strong as the inverters, makes cp and cn switch together
* where bp and bn cross, which is where inp and inn cross.
Npbp cp bp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the latch and the output stage
Nnbp cp bp vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as Npbp
Npbn cn bn vdd vdd pmos_lvt l=20n nfin=4 $ as Npbp
Nnbn cn bn vss vss nmos_lvt l=20n nfin=4 $ as Nnbp
Npxp cn cp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: equal to the inverters; 5 fins sticks at ss 7.8 GHz
Nnxp cn cp vss vss nmos_lvt l=20n nfin=4 $ as Npxp
Npxn cp cn vdd vdd pmos_lvt l=20n nfin=4 $ as Npxp
Nnxn cp cn vss vss nmos_lvt l=20n nfin=4 $ as Npxp

* WIRE LOAD
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_ap0 ap0 vss {cwire}
Cw_ap1 ap1 vss {cwire}
Cw_ap2 ap2 vss {cwire}
Cw_an0 an0 vss {cwire}
Cw_an1 an1 vss {cwire}
Cw_an2 an2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c0 c0 vss {cwire}
.ends dse_front
