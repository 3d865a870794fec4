.subckt strongarm inp inn strobe hi o3 o2 o1 o0 vdd vss

* INPUT PAIR
* NMOS inputs serve the whole range in use, 0.32 to 0.68 vdd. At 0.32 vdd the pair works in
* weak inversion and decides in under 200 ps at ff.
Ntail tail strobe vss vss nmos_lvt l=20n nfin=4     $ 4 fins: starves the pair at 0.68 vdd, offset sigma 3.4 mV at ss against 4.2 with 16 fins
Nin1 p inp tail vss nmos_lvt l=20n nfin=64          $ 64 fins: 2.7 mV sigma from the pair alone, 15 mV over sqrt(32)
Nin2 q inn tail vss nmos_lvt l=20n nfin=64          $ as Nin1

* LATCH
Nl1 x y p vss nmos_lvt l=20n nfin=4                 $ 4 fins: small against the pair, so p and q carry the integration
Nl2 y x q vss nmos_lvt l=20n nfin=4                 $ as Nl1
Npl1 x y vdd vdd pmos_lvt l=20n nfin=4              $ 4 fins: equal to the NMOS half
Npl2 y x vdd vdd pmos_lvt l=20n nfin=4              $ as Npl1

* PRECHARGE
Npx x strobe vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: p back at 90% of vdd within 60 ps at ss
Npy y strobe vdd vdd pmos_lvt l=20n nfin=2          $ as Npx
Npp p strobe vdd vdd pmos_lvt l=20n nfin=2          $ as Npx
Npq q strobe vdd vdd pmos_lvt l=20n nfin=2          $ as Npx

* OFFSET TRIM
* Each device is a capacitor on p whose channel forms while its bit is low, so a rising code
* takes capacitance off p, p falls faster and the trip point (inp - inn) moves down. The
* devices on q are the same sizes tied as code 8, so that code is balanced.
Nv3 o3 p o3 vss nmos_lvt l=20n nfin=24              $ weight 8
Nv2 o2 p o2 vss nmos_lvt l=20n nfin=12              $ weight 4
Nv1 o1 p o1 vss nmos_lvt l=20n nfin=6               $ weight 2
Nv0 o0 p o0 vss nmos_lvt l=20n nfin=3               $ 3 fins a unit: 1.2 to 1.3 mV a code over the corners
Nd3 vdd q vdd vss nmos_lvt l=20n nfin=24            $ as Nv3 at code 8
Nd2 vss q vss vss nmos_lvt l=20n nfin=12            $ as Nv2 at code 8
Nd1 vss q vss vss nmos_lvt l=20n nfin=6             $ as Nv1 at code 8
Nd0 vss q vss vss nmos_lvt l=20n nfin=3             $ as Nv0 at code 8

* DECISION BUFFERS
* With the latch on x and y directly, the gate load of x and y followed the held decision and
* gave 1.5 mV of hysteresis. Equal inverters see the same state on both sides at every strobe.
Npbx xb x vdd vdd pmos_lvt l=20n nfin=1             $ minimum, light load on x
Nnbx xb x vss vss nmos_lvt l=20n nfin=1             $ minimum
Npby yb y vdd vdd pmos_lvt l=20n nfin=1             $ as Npbx
Nnby yb y vss vss nmos_lvt l=20n nfin=1             $ as Nnbx

* SR LATCH
Nps1 ps s vdd vdd pmos_lvt l=20n nfin=2             $ 2 fins: series pull-up of the NOR
Nps2 sb xb ps vdd pmos_lvt l=20n nfin=2             $ as Nps1
Nns1 sb xb vss vss nmos_lvt l=20n nfin=1            $ minimum
Nns2 sb s vss vss nmos_lvt l=20n nfin=1             $ minimum
Npr1 pr sb vdd vdd pmos_lvt l=20n nfin=2            $ as Nps1
Npr2 s yb pr vdd pmos_lvt l=20n nfin=2              $ as Nps1
Nnr1 s yb vss vss nmos_lvt l=20n nfin=1             $ minimum
Nnr2 s sb vss vss nmos_lvt l=20n nfin=1             $ minimum

* OUTPUT
Npo hi sb vdd vdd pmos_lvt l=20n nfin=2             $ 2 fins: drives a logic input and its wire
Nno hi sb vss vss nmos_lvt l=20n nfin=2             $ as Npo
Npod sd s vdd vdd pmos_lvt l=20n nfin=2             $ loads s as Npo loads sb
Nnod sd s vss vss nmos_lvt l=20n nfin=2             $ as Npod

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_p p vss {cwire}
Cw_q q vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_ps ps vss {cwire}
Cw_pr pr vss {cwire}
Cw_sd sd vss {cwire}
Cw_hi hi vss {cwire}
.ends
