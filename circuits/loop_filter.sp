.subckt loop_filter vctrl h1 h0 v_lo v_mid v_hi vdd vss

* FILTER
.param rfilt={3.3k*rscale}
.param c1filt={36p*cscale}
.param c2filt={c1filt/10}
Rz vctrl zero {rfilt}  $ 3.3 kOhm: 6.0 to 9.7 MHz closed loop over corners and N at the measured Kvco
C1 zero vss {c1filt}  $ 36 pF: phase margin 51 deg at the worst band and corner
C2 vctrl vss {c2filt}

* HOLD DECODE
* Pass-gate decode, so that no stack node is left to leakage at -40 C
Nph1b h1b h1 vdd vdd pmos_lvt l=20n nfin=1            $ minimum logic
Nnh1b h1b h1 vss vss nmos_lvt l=20n nfin=1            $ minimum logic
Nph0b h0b h0 vdd vdd pmos_lvt l=20n nfin=1            $ minimum logic
Nnh0b h0b h0 vss vss nmos_lvt l=20n nfin=1            $ minimum logic

Nnmid midsel h1b h0 vss nmos_lvt l=20n nfin=1         $ 01 selects v_mid
Npmid midsel h1 h0 vdd pmos_lvt l=20n nfin=1          $ pass gate of the v_mid decode
Nzmid midsel h1 vss vss nmos_lvt l=20n nfin=1         $ pull-down of the v_mid decode
Nnlo losel h0b h1 vss nmos_lvt l=20n nfin=1           $ 10 selects v_lo
Nplo losel h0 h1 vdd pmos_lvt l=20n nfin=1            $ pass gate of the v_lo decode
Nzlo losel h0 vss vss nmos_lvt l=20n nfin=1           $ pull-down of the v_lo decode
Nnhi hisel h1 h0 vss nmos_lvt l=20n nfin=1            $ 11 selects v_hi
Nphi hisel h1b h0 vdd pmos_lvt l=20n nfin=1           $ pass gate of the v_hi decode
Nzhi hisel h1b vss vss nmos_lvt l=20n nfin=1          $ pull-down of the v_hi decode

Npmidb midb midsel vdd vdd pmos_lvt l=20n nfin=1      $ minimum logic
Nnmidb midb midsel vss vss nmos_lvt l=20n nfin=1      $ minimum logic
Nplob lob losel vdd vdd pmos_lvt l=20n nfin=1         $ minimum logic
Nnlob lob losel vss vss nmos_lvt l=20n nfin=1         $ minimum logic
Nphib hib hisel vdd vdd pmos_lvt l=20n nfin=1         $ minimum logic
Nnhib hib hisel vss vss nmos_lvt l=20n nfin=1         $ minimum logic
Npmidon midon midb vdd vdd pmos_lvt l=20n nfin=2      $ drives the 48-fin Nnsmid gate
Nnmidon midon midb vss vss nmos_lvt l=20n nfin=2      $ as Npmidon
Nploon loon lob vdd vdd pmos_lvt l=20n nfin=2         $ as Npmidon
Nnloon loon lob vss vss nmos_lvt l=20n nfin=2         $ as Nnmidon
Nphion hion hib vdd vdd pmos_lvt l=20n nfin=2         $ as Npmidon
Nnhion hion hib vss vss nmos_lvt l=20n nfin=2         $ as Nnmidon

* HOLD SWITCHES
* Each level drives the C1 node and vctrl through switches of its own, so vctrl settles with C1
* and does not wait on R and C2. The levels come from followers that hold them under the load.
* Off, each gate sits at least 0.2 V beyond its channel, so a switch leaks tens of pA per fin at 125 C.
Nnsmid v_mid midon zero vss nmos_lvt l=20n nfin=48    $ 300 Ohm at 0.68 vdd ss, 10 ns with C1
Npsmid v_mid midb zero vdd pmos_lvt l=20n nfin=48     $ PMOS half of the v_mid switch
Nnsmidv v_mid midon vctrl vss nmos_lvt l=20n nfin=12  $ about 1.2 kOhm, a quarter of R, so vctrl follows C1
Npsmidv v_mid midb vctrl vdd pmos_lvt l=20n nfin=12   $ PMOS half of the vctrl switch
Nnslo v_lo loon zero vss nmos_lvt l=20n nfin=96       $ 96 fins: at v_lo the NMOS half carries nearly all
Npslo v_lo lob zero vdd pmos_lvt l=20n nfin=48        $ as Npsmid
Nnslov v_lo loon vctrl vss nmos_lvt l=20n nfin=12     $ as Nnsmidv
Npslov v_lo lob vctrl vdd pmos_lvt l=20n nfin=12      $ as Npsmidv
Nnshi v_hi hion zero vss nmos_lvt l=20n nfin=48       $ v_hi switch, as Nnsmid
Npshi v_hi hib zero vdd pmos_lvt l=20n nfin=96        $ 96 fins: at v_hi the PMOS half carries nearly all
Nnshiv v_hi hion vctrl vss nmos_lvt l=20n nfin=12     $ as Nnsmidv
Npshiv v_hi hib vctrl vdd pmos_lvt l=20n nfin=12      $ as Npsmidv

* WIRE LOAD
Cw_vctrl vctrl vss {cwire}
Cw_zero zero vss {cwire}
Cw_h1b h1b vss {cwire}
Cw_h0b h0b vss {cwire}
Cw_midb midb vss {cwire}
Cw_midsel midsel vss {cwire}
Cw_lob lob vss {cwire}
Cw_losel losel vss {cwire}
Cw_hib hib vss {cwire}
Cw_hisel hisel vss {cwire}
Cw_midon midon vss {cwire}
Cw_loon loon vss {cwire}
Cw_hion hion vss {cwire}
.ends
