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
* alone runs near saturation. It carries half the tail at band 0 and a seventh at band 15.
Nlp outp vbp vdd vdd pmos_lvt l=40n nfin=28 $ 28 fins: vbp from 0.08 V (ss, band 15) to 0.39 V (ff, band 0)
Nln outn vbp vdd vdd pmos_lvt l=40n nfin=28 $ as Nlp
Rlp outp vdd {4.7k*rscale}
Rln outn vdd {4.7k*rscale}
Ncp vss outp vss vss nmos_lvt l=40n nfin=200 $ about 18 fF of gate, sets the band plan; a gate, so it does not follow cscale
Ncn vss outn vss vss nmos_lvt l=40n nfin=200 $ as Ncp

* TAIL
* Every leg has a switch, so enable low stops the ring with nbias still parked. The ring gates the
* band bits with enable, and the fixed and fine legs take the enable itself. A switch between nbias
* and its filter capacitor would add its own thermal noise to nbias above the filter's corner.
* The fixed and band legs are two L40 devices in series at twice the fins: the current of one
* device at four times its area, so each leg's offset halves. A single device of four times the
* length would not do: at L160 the kit's devices carry 28 to 34% more than at L40 from the same
* nbias, and nbias comes from an L40 diode. The band legs step 7 fins a unit against the fixed
* leg's 38, so band 15 reaches 4.35 GHz with fast devices and slow passives (125 C, 0.665 V) while
* band 0 stays under 2.6 GHz with slow devices and fast passives.
Nsfix tail en lfix vss nmos_lvt l=20n nfin=76 $ enable switch: 19 mV across it at band 8, tt (band switches 64 mV)
Nfixa lfix nbias mfix vss nmos_lvt l=40n nfin=38 $ fixed leg: a stack of two at 38 fins carries 2.2% less than 19 fins alone at tt
Nfixb mfix nbias vss vss nmos_lvt l=40n nfin=38 $ lower half of the fixed leg
Ns3 tail b3 l3 vss nmos_lvt l=20n nfin=28 $ band switch, fins of one leg device
Nb3a l3 nbias m3 vss nmos_lvt l=40n nfin=56 $ band leg 8, stacked as the fixed leg
Nb3b m3 nbias vss vss nmos_lvt l=40n nfin=56 $ lower half
Ns2 tail b2 l2 vss nmos_lvt l=20n nfin=14 $ band switch
Nb2a l2 nbias m2 vss nmos_lvt l=40n nfin=28 $ band leg 4
Nb2b m2 nbias vss vss nmos_lvt l=40n nfin=28 $ lower half
Ns1 tail b1 l1 vss nmos_lvt l=20n nfin=7 $ band switch
Nb1a l1 nbias m1 vss nmos_lvt l=40n nfin=14 $ band leg 2
Nb1b m1 nbias vss vss nmos_lvt l=40n nfin=14 $ lower half
Ns0 tail b0 l0 vss nmos_lvt l=20n nfin=4 $ band switch
Nb0a l0 nbias m0 vss nmos_lvt l=40n nfin=7 $ band leg 1
Nb0b m0 nbias vss vss nmos_lvt l=40n nfin=7 $ lower half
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
Cw_mfix mfix vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_lfine lfine vss {cwire}
.ends
