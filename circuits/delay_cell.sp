.subckt delay_cell inp inn outp outn vbp nbias vfine b3 b2 b1 b0 en vdd vss

* INPUT PAIR
Ninp outn inp tail vss nmos_lvt l=20n nfin=64 $ 64 fins: 1.9 mV threshold sigma for quadrature, near weak inversion at half tail
Ninn outp inn tail vss nmos_lvt l=20n nfin=64 $ as Ninp

* REGENERATION
* The cross-coupled pair shares the tail and lifts the small-signal gain well above the 1.4 a
* four-stage ring needs, so every band starts at every corner. Fully switched, it pulls on the
* low side as the input device does, and the replica holds a copy of both at vdd.
Nxp outn outp tail vss nmos_lvt l=20n nfin=32 $ half the input pair: a third of the tail at balance, short of latching
Nxn outp outn tail vss nmos_lvt l=20n nfin=32 $ as Nxp

* LOADS
* The resistor bounds the replica loop gain and its pole at low current and cold, where the PMOS
* alone runs near saturation. It carries half the tail at band 0 and a sixth at band 15.
Nlp outp vbp vdd vdd pmos_lvt l=40n nfin=28 $ 28 fins: vbp from 0.1 V (ss, band 15) to 0.39 V (ff, band 0)
Nln outn vbp vdd vdd pmos_lvt l=40n nfin=28 $ as Nlp
Rlp outp vdd {4.7k*rscale}
Rln outn vdd {4.7k*rscale}
Ncp vss outp vss vss nmos_lvt l=40n nfin=200 $ about 18 fF of gate, sets the band plan; a gate, so it does not follow cscale
Ncn vss outn vss vss nmos_lvt l=40n nfin=200 $ as Ncp

* TAIL
* Every leg has a switch, so enable low stops the ring with nbias still parked. The ring gates the
* band bits with enable, and the fixed and fine legs take the enable itself. A switch between nbias
* and its filter capacitor would add its own thermal noise to nbias above the filter's corner.
Nsfix tail en lfix vss nmos_lvt l=20n nfin=76 $ enable switch, four times its leg's fins: 19 mV across it at band 8, tt (band switches 64 mV)
Nfix lfix nbias vss vss nmos_lvt l=40n nfin=19 $ fixed leg, 95 uA
Ns3 tail b3 l3 vss nmos_lvt l=20n nfin=24 $ band switch, fins as its leg
Nb3 l3 nbias vss vss nmos_lvt l=40n nfin=24 $ band leg 8, 120 uA
Ns2 tail b2 l2 vss nmos_lvt l=20n nfin=12 $ band switch
Nb2 l2 nbias vss vss nmos_lvt l=40n nfin=12 $ band leg 4, 60 uA
Ns1 tail b1 l1 vss nmos_lvt l=20n nfin=6 $ band switch
Nb1 l1 nbias vss vss nmos_lvt l=40n nfin=6 $ band leg 2, 30 uA
Ns0 tail b0 l0 vss nmos_lvt l=20n nfin=3 $ band switch
Nb0 l0 nbias vss vss nmos_lvt l=40n nfin=3 $ band leg 1, 15 uA
Nsfine tail en lfine vss nmos_lvt l=20n nfin=36 $ enable switch, four times its leg's fins, as Nsfix
Nfine lfine vfine vss vss nmos_lvt l=40n nfin=9 $ fine leg, 4.5 times the tune_vi diode: 7 to 37 uA over the window at tt

* WIRE LOAD
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_tail tail vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_lfix lfix vss {cwire}
Cw_lfine lfine vss {cwire}
.ends
