.subckt bias_gen enable nbias ibias_cp vswing v_lo v_mid v_hi v_tune ibias_cmp vdd vss

* ENABLE
* The pin drives one minimum inverter and a second one drives the disable switches. With the
* switches on the pin the start-up transient stopped at -40 C on a time step too small.
Npen enb enable vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, the only load on the pin
Nen enb enable vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, the only load on the pin
Npon on enb vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, drives gates only
Non on enb vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, drives gates only

* LADDER
* The taps drive gates only: the reference amplifier, tune_vi (v_tune) and the hold followers.
* v_tune stays on the quiet tap because the followers' own noise, about 0.3 mV rms up to 100 MHz
* at tt, would reach the ring as vctrl noise. tap_lo, the reference of the current, gets the least
* capacitance so that it leaves vdd quickly at enable and the start-up overshoot stays small.
Rl1 vdd tap_hi {11.2k*rscale}
Rl2 tap_hi v_tune {6.3k*rscale}
Rl3 v_tune tap_lo {6.3k*rscale}
Rl4 tap_lo lbot {10.8k*rscale} $ 0.4 kOhm short of 0.32 of 35 kOhm for the switch below
Clb lbot vss {5f*cscale} $ drain of the 12-fin switch
Nld lbot on vss vss nmos_lvt l=20n nfin=12 $ about 0.4 kOhm on, 1% of the ladder
Cl_hi tap_hi vss {5p*cscale}
Cl_mid v_tune vss {5p*cscale}
Cl_lo tap_lo vss {1p*cscale}

* REFERENCE
* The amplifier holds vx at tap_lo, so the current is 0.32 vdd / Rref. A fraction of vdd moves only
* with the supply, where a VGS would also move with process and temperature (the unit diode alone
* spans 0.346 to 0.380 V over the corners). The currents follow vdd, and so does the ring's swing.
* Rshift lifts the drain of the reference leg to about the pump diode's voltage so that the mirrors
* copy at equal Vds.
Npr1 pr1 vbp vdd vdd pmos_lvt l=40n nfin=10 $ unit leg: 3 x L40 in series, 10 uA at 1 uA/fin, gm/ID 19 tt
Npr2 pr2 vbp pr1 vdd pmos_lvt l=40n nfin=10 $ unit leg
Npr3 vd vbp pr2 vdd pmos_lvt l=40n nfin=10 $ unit leg
Rshift vd vx {13.6k*rscale}
Rref vx vss {22.4k*rscale}

* AMPLIFIER
Npt1 pt1 vbp vdd vdd pmos_lvt l=40n nfin=4 $ tail, 0.4 of a unit leg (4 uA)
Npt2 pt2 vbp pt1 vdd pmos_lvt l=40n nfin=4 $ tail
Npt3 tail vbp pt2 vdd pmos_lvt l=40n nfin=4 $ tail
Npa1 pa1 vx tail vdd pmos_lvt l=40n nfin=2 $ 2 uA at 1 uA/fin, weak inversion for headroom at tap_lo
Npa2 oa vx pa1 vdd pmos_lvt l=40n nfin=2 $ two in series halve gds, for low offset at 125 C
Npb1 pb1 tap_lo tail vdd pmos_lvt l=40n nfin=2 $ matches Npa1
Npb2 vbp tap_lo pb1 vdd pmos_lvt l=40n nfin=2 $ matches Npa2
Na1 oa oa na1 vss nmos_lvt l=40n nfin=1 $ one fin and two in series lift oa near vbp
Na2 na1 oa vss vss nmos_lvt l=40n nfin=1 $ so that the pair sees equal Vds
Nb1 vbp oa nb1 vss nmos_lvt l=40n nfin=1 $ matches Na1
Nb2 nb1 oa vss vss nmos_lvt l=40n nfin=1 $ matches Na2
Cc vbp vdd {2p*cscale}

* START-UP AND DISABLE
* While nraw is low the detector pulls kick high and Nst draws vbp down. Csu, Ckick and Clb
* slow the fastest nodes at the enable edge; with wire load alone the start-up transient stopped on
* a time step too small at some corners.
Npoff vbp on vdd vdd pmos_lvt l=40n nfin=1 $ holds the mirrors off, long for low leakage
Npsu1 su1 enb vdd vdd pmos_lvt l=40n nfin=1 $ detector supply switch
Npsu2 kick nraw su1 vdd pmos_lvt l=40n nfin=1 $ weak pull-up, about 2 uA once nraw is up
Nsu kick nraw vss vss nmos_lvt l=40n nfin=2 $ strong pull-down skews the detector threshold low
Nko kick enb vss vss nmos_lvt l=40n nfin=1 $ keeps Nst off while disabled
Nst vbp kick vss vss nmos_lvt l=40n nfin=1 $ start-up kick, about 30 uA at full gate drive
Csu su1 vss {2f*cscale}
Ckick kick vss {2f*cscale}

* FAST START
* Every control here is a slow ramp with no logic edge; the start-up transient stopped on a time step
* too small at such an edge (doc/notes/bias-fast-start.md). cu rises and cd falls once the mirrors
* carry current, and tie the filters to the raw nodes; before that the raw nodes are far from their
* levels and would drain the parked filters. Until the timer tp, a 1 uA leg into 18 pF, has risen
* about 0.2 V, the fast switches short Rfn, Rfs and the followers' gate bias; they fade out as it
* rises, with no step at the end.
Npu1 pu1 vbp vdd vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg, 1 uA
Npu2 pu2 vbp pu1 vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Npu3 cu vbp pu2 vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Cu cu vss {1p*cscale}
Ncuoff cu enb vss vss nmos_lvt l=20n nfin=1 $ empties Cu while disabled, about 20 ns
Ncd cd nraw vss vss nmos_lvt l=40n nfin=1 $ half the unit diode, 5 uA
Cd cd vss {0.5p*cscale}
Npcdoff cd on vdd vdd pmos_lvt l=20n nfin=1 $ fills Cd while disabled, about 10 ns
* vswing's tie waits for cds, a slower copy of cd: swraw dips about 0.1 V while the mirrors start,
* and tied at once it drew the parked vswing 13 mV off, which then settled through Rsw into Cfs.
Ncds cds nraw vss vss nmos_lvt l=40n nfin=1 $ half the unit diode, 5 uA
Cds cds vss {4p*cscale} $ eight times Cd: the tie closes about 0.4 us after cd's
Npcdsoff cds on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: fills Cds within about 20 ns of a disable, so the tie opens
Npt1t pt1t vbp vdd vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg, 1 uA
Npt2t pt2t vbp pt1t vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Npt3t tp vbp pt2t vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Ctp tp vss {18p*cscale}
Ntpoff tp enb vss vss nmos_lvt l=20n nfin=16 $ 16 fins: empties Ctp within about 30 ns of a disable, so each enable starts a whole fast start

* NBIAS
Npn1 pn1 vbp vdd vdd pmos_lvt l=40n nfin=10 $ unit leg
Npn2 pn2 vbp pn1 vdd pmos_lvt l=40n nfin=10 $ unit leg
Npn3 nraw vbp pn2 vdd pmos_lvt l=40n nfin=10 $ unit leg
Nd nraw nraw vss vss nmos_lvt l=40n nfin=2 $ the unit diode of the ring's tail mirrors
Nnoff1 nraw enb vss vss nmos_lvt l=40n nfin=1 $ pull-down while disabled
* While disabled the divider parks nbias near its level, so that Cfn does not wait on the diode's
* 10 uA. Enabled, the divider sits at 0 V behind an open switch and the tap is tied to nraw. The
* benches' rshunt draws 0.4 nA from every node, so each device added on nbias itself would lower it
* by 25 uV through Rfn; at ff a few of them moved the band the loop bench picks for 4.0 GHz.
Rnpk1 enb nbd {330k*rscale}
Rnpk2 nbd vss {370k*rscale} $ 0.53 vdd, nbias at tt
Nnbd nbd enb nbt vss nmos_lvt l=40n nfin=1 $ divider switch, on while disabled
* The ties are PMOS alone: each device on them adds a node that draws rshunt's current.
Npft nraw cd nbt vdd pmos_lvt l=20n nfin=4 $ tie, open until the mirrors carry current
Rfn nbt nbias {78k*rscale} $ 80 kOhm with the tie
Cfn nbias vss {20p*cscale}
Npfn nbt tp nbias vdd pmos_lvt l=20n nfin=8 $ parks nbias, then shorts Rfn in the fast start; fades out as tp rises

* PUMP AND COMPARATOR CURRENTS
Npc1 pc1 vbp vdd vdd pmos_lvt l=40n nfin=10 $ unit leg
Npc2 pc2 vbp pc1 vdd pmos_lvt l=40n nfin=10 $ unit leg
Npc3 ibias_cp vbp pc2 vdd pmos_lvt l=40n nfin=10 $ unit leg
Npm1 pm1 vbp vdd vdd pmos_lvt l=40n nfin=2 $ one fifth of a unit leg, 2 uA
Npm2 pm2 vbp pm1 vdd pmos_lvt l=40n nfin=2 $ one fifth of a unit leg
Npm3 ibias_cmp vbp pm2 vdd pmos_lvt l=40n nfin=2 $ one fifth of a unit leg

* VSWING
* A degenerated mirror of its own keeps the flicker noise of nbias out of the drop. Rsw is
* 24.8 kOhm and not 25 kOhm to take up the remaining mirror error at tt.
Npw1 pw1 vbp vdd vdd pmos_lvt l=40n nfin=10 $ unit leg
Npw2 pw2 vbp pw1 vdd pmos_lvt l=40n nfin=10 $ unit leg
Npw3 nsd vbp pw2 vdd pmos_lvt l=40n nfin=10 $ unit leg
Nsd nsd nsd sd vss nmos_lvt l=40n nfin=8 $ 10 uA at gm/ID 23, sets nsd near vd so the leg copies at equal Vds
Rsd sd vss {7.5k*rscale}
Nsw swraw nsd ss vss nmos_lvt l=40n nfin=8 $ matches Nsd
Rss ss vss {7.5k*rscale}
Rsw vdd swraw {24.8k*rscale}
* While disabled the divider parks vswing at its ratio of vdd, which the mirror copies within
* 1.5 mV. Enabled, the divider sits at vdd behind an open switch and the tap is tied to swraw, as
* on nbias.
Rspk1 vdd swd {250k*rscale}
Rspk2 swd on {450k*rscale} $ 0.643 vdd, vswing at tt
Npswd swd on swt vdd pmos_lvt l=40n nfin=1 $ divider switch, on while disabled
Npfse swraw cds swt vdd pmos_lvt l=20n nfin=4 $ tie, open until swraw has come down
Rfs swt vswing {78k*rscale} $ 80 kOhm with the tie
Cfs vswing vdd {20p*cscale}
Npfs swt tp vswing vdd pmos_lvt l=20n nfin=8 $ parks vswing, then shorts Rfs in the fast start; fades out as tp rises

* HOLD LEVELS
* A held C1 of up to 72 pF must reach its level within a few tens of ns from either window end, so
* each level has a class AB follower of its own. v_lo needs PMOS inputs, v_mid and v_hi NMOS inputs.
* The series RC keeps each follower stable with the hold open. The v_hi input pair's tail sits
* high, so the pull-up's gate cannot fall far, and v_hi's pull-up has three times the fins at a
* third of the density. v_lo has twice the output current, since its follower's gain is lowest at
* 125 C.
Npbb1 bb1 vbp vdd vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg, 1 uA
Npbb2 bb2 vbp bb1 vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Npbb3 nbuf vbp bb2 vdd pmos_lvt l=40n nfin=1 $ one tenth of a unit leg
Nnbuf nbuf nbuf vss vss nmos_lvt l=40n nfin=2 $ 0.5 uA per fin, the density of the followers' NMOS
Nnbp pbuf nbuf vss vss nmos_lvt l=40n nfin=2 $ copies 1 uA into the PMOS diode
Npbuf pbuf pbuf vdd vdd pmos_lvt l=40n nfin=2 $ 0.5 uA per fin, the density of the followers' PMOS
Nnbufoff nbuf enb vss vss nmos_lvt l=20n nfin=4 $ 4 fins: pull-down while disabled, takes both n followers' kicks
Npbufoff pbuf on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: pull-up while disabled, takes the p follower's kick
Xfhi tap_hi v_hi nbuf on enb cu cd tp vdd vss hold_follower_n nload=6 nout=96
Xfmid v_tune v_mid nbuf on enb cu cd tp vdd vss hold_follower_n
Xflo tap_lo v_lo pbuf on enb cd tp vdd vss hold_follower_p nout=64
Rz_hi v_hi zhi {500*rscale}
Cz_hi zhi vss {5p*cscale}
Rz_mid v_mid zmid {500*rscale}
Cz_mid zmid vss {5p*cscale}
Rz_lo v_lo zlo {500*rscale}
Cz_lo zlo vss {5p*cscale}
Npzhi v_hi on vdd vdd pmos_lvt l=40n nfin=1 $ pull-up to vdd while disabled
* While disabled the hold is closed at v_mid, so v_mid is parked at vdd/2 and C1 with it. At 125 C
* the off v_lo and v_hi switches, 0.3 V across them, lift it by about 0.13 V.
Npzmid zmpk on vdd vdd pmos_lvt l=40n nfin=1 $ divider switch, on while disabled
Rzmpk1 zmpk v_mid {350k*rscale}
Rzmpk2 v_mid zmpn {350k*rscale} $ vdd/2, the ladder's v_tune
Nnzmid zmpn enb vss vss nmos_lvt l=40n nfin=1 $ divider switch, on while disabled
Npzlo v_lo on vdd vdd pmos_lvt l=40n nfin=1 $ pull-up to vdd while disabled

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_on on vss {cwire}
Cw_tap_hi tap_hi vss {cwire}
Cw_v_tune v_tune vss {cwire}
Cw_tap_lo tap_lo vss {cwire}
Cw_v_hi v_hi vss {cwire}
Cw_v_mid v_mid vss {cwire}
Cw_v_lo v_lo vss {cwire}
Cw_zhi zhi vss {cwire}
Cw_zmid zmid vss {cwire}
Cw_zlo zlo vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_nbuf nbuf vss {cwire}
Cw_pbuf pbuf vss {cwire}
Cw_lbot lbot vss {cwire}
Cw_pr1 pr1 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_pr2 pr2 vss {cwire}
Cw_vd vd vss {cwire}
Cw_vx vx vss {cwire}
Cw_pt1 pt1 vss {cwire}
Cw_pt2 pt2 vss {cwire}
Cw_tail tail vss {cwire}
Cw_pa1 pa1 vss {cwire}
Cw_oa oa vss {cwire}
Cw_pb1 pb1 vss {cwire}
Cw_na1 na1 vss {cwire}
Cw_nb1 nb1 vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_kick kick vss {cwire}
Cw_nraw nraw vss {cwire}
Cw_pn1 pn1 vss {cwire}
Cw_pn2 pn2 vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pc1 pc1 vss {cwire}
Cw_pc2 pc2 vss {cwire}
Cw_ibias_cp ibias_cp vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_pm2 pm2 vss {cwire}
Cw_ibias_cmp ibias_cmp vss {cwire}
Cw_pw1 pw1 vss {cwire}
Cw_pw2 pw2 vss {cwire}
Cw_nsd nsd vss {cwire}
Cw_sd sd vss {cwire}
Cw_swraw swraw vss {cwire}
Cw_ss ss vss {cwire}
Cw_vswing vswing vss {cwire}
Cw_nbt nbt vss {cwire}
Cw_swt swt vss {cwire}
Cw_nbd nbd vss {cwire}
Cw_pu1 pu1 vss {cwire}
Cw_pu2 pu2 vss {cwire}
Cw_cu cu vss {cwire}
Cw_cd cd vss {cwire}
Cw_cds cds vss {cwire}
Cw_pt1t pt1t vss {cwire}
Cw_pt2t pt2t vss {cwire}
Cw_tp tp vss {cwire}
Cw_swd swd vss {cwire}
Cw_zmpk zmpk vss {cwire}
Cw_zmpn zmpn vss {cwire}
.ends

.subckt hold_follower_n in out nbuf on enb cu cd tp vdd vss nload=2 nout=32

* INPUT STAGE
Nnt tail nbuf vss vss nmos_lvt l=40n nfin=4 $ 2 uA at the bias density
Nn1 a in tail vss nmos_lvt l=40n nfin=8 $ deep weak inversion, headroom at 0.33 V and 125 C
Nn2 d out tail vss nmos_lvt l=40n nfin=8 $ matches Nn1
Npd d d vdd vdd pmos_lvt l=40n nfin={nload} $ 1 uA at the density of Npo
Npa a d vdd vdd pmos_lvt l=40n nfin={nload} $ matches Npd

* CLASS AB OUTPUT
* Npo runs at the density of Npd, so a sits at d with no systematic offset. The sink takes its DC
* from the bias through Rb and follows a through Cc; Rb Cc is 1 us, far beyond a hold step.
Npo out a vdd vdd pmos_lvt l=40n nfin={nout} $ 16 uA quiescent
Nno out gn vss vss nmos_lvt l=40n nfin=32 $ 16 uA quiescent, the class AB sink
Cc a gn {200f*cscale}
Rb nbuf gn {5meg*rscale}
Nprb1 nbuf cd rb1 vdd pmos_lvt l=20n nfin=1 $ shorts Rb in the fast start
Nprb2 rb1 tp gn vdd pmos_lvt l=20n nfin=1 $ fades out as tp rises

* DISABLE
* With the tail off, a would sit half-way and the pull-up would drain the parked v_mid. Released
* as cu rises, after the ladder's taps have come down from vdd, so v_mid does not follow them up.
* When a rises at a disable, Cc lifts gn, whose only path is Rb, and the sink pulled v_mid and the
* held C1 to ground within 80 ns. A switch across Rb ties gn to nbuf, which is held at vss, from
* enb, which rises before cu falls. Rb carries no DC current, so the open switch leaks nothing.
* gn's fall in turn pulls a down through Cc, and the pull-up lifted v_mid until cu fell, so a
* second pull-up on a takes enable itself.
Npaoff a cu vdd vdd pmos_lvt l=40n nfin=1 $ holds the pull-up off, long for low leakage
Nngnoff gn enb nbuf vss nmos_lvt l=20n nfin=2 $ 2 fins: ties gn to nbuf against the kick through Cc
Npaon a on vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: lifts a as gn falls; one L40 fin left C1 2.5 mV off at ff

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_a a vss {cwire}
Cw_d d vss {cwire}
Cw_gn gn vss {cwire}
Cw_rb1 rb1 vss {cwire}
.ends

.subckt hold_follower_p in out pbuf on enb cd tp vdd vss nout=32

* INPUT STAGE
Npt tail pbuf vdd vdd pmos_lvt l=40n nfin=4 $ 2 uA at the bias density
Np1 a in tail vdd pmos_lvt l=40n nfin=8 $ deep weak inversion
Np2 d out tail vdd pmos_lvt l=40n nfin=8 $ matches Np1
Nnd d d vss vss nmos_lvt l=40n nfin=2 $ 0.5 uA per fin, as Nno
Nna a d vss vss nmos_lvt l=40n nfin=2 $ matches Nnd

* CLASS AB OUTPUT
Nno out a vss vss nmos_lvt l=40n nfin={nout} $ 16 uA quiescent at 32 fins
Npo out gp vdd vdd pmos_lvt l=40n nfin={nout} $ as Nno
Cc a gp {200f*cscale}
Rb pbuf gp {5meg*rscale}
Nprb1 pbuf cd rb1 vdd pmos_lvt l=20n nfin=1 $ shorts Rb in the fast start
Nprb2 rb1 tp gp vdd pmos_lvt l=20n nfin=1 $ fades out as tp rises

* DISABLE
* With the taps and the output at vdd the input pair is off at both sides, so the tail and a
* would float. When a falls, Cc pulls gp down, so a switch across Rb ties gp to pbuf, held at vdd.
Npoff tail on vdd vdd pmos_lvt l=40n nfin=1 $ holds the tail at vdd, long for low leakage
Nnoff a enb vss vss nmos_lvt l=40n nfin=1 $ holds the sink off
Npgpoff gp on pbuf vdd pmos_lvt l=20n nfin=2 $ 2 fins: ties gp to pbuf against the kick through Cc

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_a a vss {cwire}
Cw_d d vss {cwire}
Cw_gp gp vss {cwire}
Cw_rb1 rb1 vss {cwire}
.ends
