.subckt dse inp inn out t3 t2 t1 t0 vdd vss
Xfront inp inn cp cn vdd vss dse_front

* TRIM STAGE
* cp drives tr through a fixed base, code units of pull-down and 16 - code units of pull-up,
* one unit being a 1-fin driven device over a 1-fin switch. A rising code speeds the fall of tr,
* slows its rise, and so raises the duty of out. Cto sets the stage delay that the legs modulate.
* The copy on cn, with the same bits, keeps the latch nodes equally loaded.
* out side
Nnbo tr cp vss vss nmos_lvt l=20n nfin=8 $ 8 fins: base against 15 units, largest step 0.7% at ss
Npbo tr cp vdd vdd pmos_lvt l=20n nfin=11 $ 11 fins: Ion 24.2 against 29.1 uA a fin at ss, balances the edges of tr
Nno3d tr cp no3 vss nmos_lvt l=20n nfin=8 $ weight 8 leg
Nno3s no3 t3 vss vss nmos_lvt l=20n nfin=8 $ weight 8 switch
Npo3d tr cp po3 vdd pmos_lvt l=20n nfin=8 $ weight 8 leg
Npo3s po3 t3 vdd vdd pmos_lvt l=20n nfin=8 $ weight 8 switch
Nno2d tr cp no2 vss nmos_lvt l=20n nfin=4 $ weight 4 leg
Nno2s no2 t2 vss vss nmos_lvt l=20n nfin=4 $ weight 4 switch
Npo2d tr cp po2 vdd pmos_lvt l=20n nfin=4 $ weight 4 leg
Npo2s po2 t2 vdd vdd pmos_lvt l=20n nfin=4 $ weight 4 switch
Nno1d tr cp no1 vss nmos_lvt l=20n nfin=2 $ weight 2 leg
Nno1s no1 t1 vss vss nmos_lvt l=20n nfin=2 $ weight 2 switch
Npo1d tr cp po1 vdd pmos_lvt l=20n nfin=2 $ weight 2 leg
Npo1s po1 t1 vdd vdd pmos_lvt l=20n nfin=2 $ weight 2 switch
Nno0d tr cp no0 vss nmos_lvt l=20n nfin=1 $ weight 1 leg
Nno0s no0 t0 vss vss nmos_lvt l=20n nfin=1 $ weight 1 switch
Npo0d tr cp po0 vdd pmos_lvt l=20n nfin=1 $ weight 1 leg
Npo0s po0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ weight 1 switch
Npofd tr cp pof vdd pmos_lvt l=20n nfin=1 $ fixed unit, makes 16 - code units of pull-up
Npofs pof vss vdd vdd pmos_lvt l=20n nfin=1 $ fixed unit switch, always on
Cto tr vss {13f*cscale}  $ 13 fF: trim step 0.68% at ss and 0.24% at ff, 4 GHz
* dummy side
Nnbm trd cn vss vss nmos_lvt l=20n nfin=8 $ as Nnbo
Npbm trd cn vdd vdd pmos_lvt l=20n nfin=11 $ as Npbo
Nnm3d trd cn nm3 vss nmos_lvt l=20n nfin=8 $ weight 8 leg
Nnm3s nm3 t3 vss vss nmos_lvt l=20n nfin=8 $ weight 8 switch
Npm3d trd cn pm3 vdd pmos_lvt l=20n nfin=8 $ weight 8 leg
Npm3s pm3 t3 vdd vdd pmos_lvt l=20n nfin=8 $ weight 8 switch
Nnm2d trd cn nm2 vss nmos_lvt l=20n nfin=4 $ weight 4 leg
Nnm2s nm2 t2 vss vss nmos_lvt l=20n nfin=4 $ weight 4 switch
Npm2d trd cn pm2 vdd pmos_lvt l=20n nfin=4 $ weight 4 leg
Npm2s pm2 t2 vdd vdd pmos_lvt l=20n nfin=4 $ weight 4 switch
Nnm1d trd cn nm1 vss nmos_lvt l=20n nfin=2 $ weight 2 leg
Nnm1s nm1 t1 vss vss nmos_lvt l=20n nfin=2 $ weight 2 switch
Npm1d trd cn pm1 vdd pmos_lvt l=20n nfin=2 $ weight 2 leg
Npm1s pm1 t1 vdd vdd pmos_lvt l=20n nfin=2 $ weight 2 switch
Nnm0d trd cn nm0 vss nmos_lvt l=20n nfin=1 $ weight 1 leg
Nnm0s nm0 t0 vss vss nmos_lvt l=20n nfin=1 $ weight 1 switch
Npm0d trd cn pm0 vdd pmos_lvt l=20n nfin=1 $ weight 1 leg
Npm0s pm0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ weight 1 switch
Npmfd trd cn pmf vdd pmos_lvt l=20n nfin=1 $ fixed unit, makes 16 - code units of pull-up
Npmfs pmf vss vdd vdd pmos_lvt l=20n nfin=1 $ fixed unit switch, always on
Ctm trd vss {13f*cscale}

* OUTPUT
Npout out tr vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: sharp edge into clk_buf and div_buf
Nnout out tr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as Npout
Npdum outd trd vdd vdd pmos_lvt l=20n nfin=4 $ as Npout, loads trd as out loads tr
Nndum outd trd vss vss nmos_lvt l=20n nfin=4 $ as Nnout

* WIRE LOAD
Cwtr tr vss {cwire}
Cwtrd trd vss {cwire}
Cwout out vss {cwire}
Cwoutd outd vss {cwire}
Cwno3 no3 vss {cwire}
Cwpo3 po3 vss {cwire}
Cwno2 no2 vss {cwire}
Cwpo2 po2 vss {cwire}
Cwno1 no1 vss {cwire}
Cwpo1 po1 vss {cwire}
Cwno0 no0 vss {cwire}
Cwpo0 po0 vss {cwire}
Cwpof pof vss {cwire}
Cwnm3 nm3 vss {cwire}
Cwpm3 pm3 vss {cwire}
Cwnm2 nm2 vss {cwire}
Cwpm2 pm2 vss {cwire}
Cwnm1 nm1 vss {cwire}
Cwpm1 pm1 vss {cwire}
Cwnm0 nm0 vss {cwire}
Cwpm0 pm0 vss {cwire}
Cwpmf pmf vss {cwire}
.ends

* FRONT END
* Also the ring's load dummy on stages 2 and 4, so all four stages see this input.
.subckt dse_front inp inn cp cn vdd vss
* INPUT COUPLING
* The ring swings between vdd - 0.25 V and vdd, far above an inverter's trip point, so each
* input is AC-coupled and its first inverter biases itself through Rf.
Cip inp gp {2f*cscale}  $ 2 fF: several times the gate and wire load on gp
Cin inn gn {2f*cscale}

* FIRST STAGE
Rfp bp gp {2meg*rscale}  $ 2 MOhm: input high-pass below the lowest band, duty at 2.05 GHz within 0.2%
Rfn bn gn {2meg*rscale}
Npap bp gp vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: gm/ID 12.6 at the trip point, sizing tables tt L20
Nnap bp gp vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 1/sqrt(2) of the 1-fin offset, ring load near 0.42 fF
Npan bn gn vdd vdd pmos_lvt l=20n nfin=2 $ as Npap
Nnan bn gn vss vss nmos_lvt l=20n nfin=2 $ as Nnap

* SECOND STAGE AND LATCH
* Rectification in the first stage moves the bias of gp and gn alike, so each inverter alone
* would skew its duty. The latch, as strong as the inverters, makes cp and cn switch together
* where bp and bn cross, which is where inp and inn cross.
Npbp cp bp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the latch and the trim stage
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
.ends dse_front
