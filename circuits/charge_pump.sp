.subckt charge_pump up upb dn dnb s1 s0 ibias vctrl vdd vss

* BIAS
* The input leg copies a down leg with its cascode, so the mirror sees the legs' own Vds.
Nrefcas ibias vcn bref vss nmos_lvt l=20n nfin=2      $ unit down cascode
Nrefsrc bref ibias vss vss nmos_lvt l=40n nfin=4      $ unit leg, 2.5 uA per fin, gm/ID 18 tt L40
Npcasd gp gp vdd vdd pmos_lvt l=20n nfin=3            $ PMOS cascode density, 3.3 uA per fin
Rcasp gp vcp {12k*rscale}                             $ 0.12 V, so the sources sit at the edge of saturation
Ncasp vcp ibias vss vss nmos_lvt l=40n nfin=4         $ 10 uA mirror
Npcasn vcn gp vdd vdd pmos_lvt l=20n nfin=3           $ 10 uA mirror
Rcasn vcn gn {12k*rscale}
Ncasd gn gn vss vss nmos_lvt l=20n nfin=2             $ NMOS cascode density, 5 uA per fin
* The cascode gate drivers draw their charge from vcp and vcn.
Cvcp vcp vdd {1p*cscale}
Cvcn vcn vss {1p*cscale}

* LEG SELECT
Npen8b en8b s1 vdd vdd pmos_lvt l=20n nfin=1          $ minimum logic
Nen8b en8b s1 vss vss nmos_lvt l=20n nfin=1           $ minimum logic
Npen8 en8 en8b vdd vdd pmos_lvt l=20n nfin=1          $ minimum logic
Nen8 en8 en8b vss vss nmos_lvt l=20n nfin=1           $ minimum logic
* en7 is s1 or s0, made with a pass gate so that no stack node is left to leakage at -40 C
Nsel7 en7 en8b s0 vss nmos_lvt l=20n nfin=1           $ pass gate of the en7 OR
Npsel7 en7 s1 s0 vdd pmos_lvt l=20n nfin=1            $ PMOS half of the en7 pass gate
Npset7 en7 en8b vdd vdd pmos_lvt l=20n nfin=1         $ pulls en7 high while s1 is set
Npen7b en7b en7 vdd vdd pmos_lvt l=20n nfin=1         $ minimum logic
Nen7b en7b en7 vss vss nmos_lvt l=20n nfin=1          $ minimum logic

* CASCODE SWITCH DRIVERS
* The cascodes are the switches. Their gates swing between the cascode bias and the off rail,
* so no switch device sits in the stack and the window gains its drop. Every group has the same
* gate with its enable, fins in proportion to its legs, so all legs switch at the same time.
* A disabled leg keeps both cascodes off and its source on, so its node a sits at the rail.
* Group 6 has its enable devices too, tied on and off, so its gates load and switch as the others.
Npdnon6a dnon6x dnb vcn vdd pmos_lvt l=20n nfin=12           $ NOR on the vcn rail, 2 fins a leg
Npdnon6b dnon6 vss dnon6x vdd pmos_lvt l=20n nfin=12  $ enable tied on, as Npdnon6a
Ndnon6a dnon6 dnb vss vss nmos_lvt l=20n nfin=6       $ NOR pull-down, 1 fin a leg
Ndnon6b dnon6 vss vss vss nmos_lvt l=20n nfin=6       $ enable tied off, as Ndnon6a
Npdnoff6a dnoff6x dn vcn vdd pmos_lvt l=20n nfin=12   $ as Npdnon6a
Npdnoff6b dnoff6 vss dnoff6x vdd pmos_lvt l=20n nfin=12  $ as Npdnon6b
Ndnoff6a dnoff6 dn vss vss nmos_lvt l=20n nfin=6      $ as Ndnon6a
Ndnoff6b dnoff6 vss vss vss nmos_lvt l=20n nfin=6     $ as Ndnon6b
Nupon6a upon6 up upon6x vss nmos_lvt l=20n nfin=6          $ NAND on the vcp rail, 1 fin a leg, timed to the NOR
Nupon6b upon6x vdd vcp vss nmos_lvt l=20n nfin=6      $ enable tied on, as Nupon6a
Npupon6a upon6 up vdd vdd pmos_lvt l=20n nfin=6       $ NAND pull-up, 1 fin a leg
Npupon6b upon6 vdd vdd vdd pmos_lvt l=20n nfin=6      $ enable tied off, as Npupon6a
Nupoff6a upoff6 upb upoff6x vss nmos_lvt l=20n nfin=6  $ as Nupon6a
Nupoff6b upoff6x vdd vcp vss nmos_lvt l=20n nfin=6    $ as Nupon6b
Npupoff6a upoff6 upb vdd vdd pmos_lvt l=20n nfin=6    $ as Npupon6a
Npupoff6b upoff6 vdd vdd vdd pmos_lvt l=20n nfin=6    $ as Npupon6b
Npdnon7a dnon7x dnb vcn vdd pmos_lvt l=20n nfin=2     $ one leg, as Npdnon6a
Npdnon7b dnon7 en7b dnon7x vdd pmos_lvt l=20n nfin=2  $ one leg, as Npdnon6b
Ndnon7a dnon7 dnb vss vss nmos_lvt l=20n nfin=1       $ one leg, as Ndnon6a
Ndnon7b dnon7 en7b vss vss nmos_lvt l=20n nfin=1      $ one leg, as Ndnon6b
Npdnoff7a dnoff7x dn vcn vdd pmos_lvt l=20n nfin=2    $ one leg, as Npdnoff6a
Npdnoff7b dnoff7 en7b dnoff7x vdd pmos_lvt l=20n nfin=2  $ one leg, as Npdnoff6b
Ndnoff7a dnoff7 dn vss vss nmos_lvt l=20n nfin=1      $ one leg, as Ndnoff6a
Ndnoff7b dnoff7 en7b vss vss nmos_lvt l=20n nfin=1    $ one leg, as Ndnoff6b
Nupon7a upon7 up upon7x vss nmos_lvt l=20n nfin=1     $ one leg, as Nupon6a
Nupon7b upon7x en7 vcp vss nmos_lvt l=20n nfin=1      $ one leg, as Nupon6b
Npupon7a upon7 up vdd vdd pmos_lvt l=20n nfin=1       $ one leg, as Npupon6a
Npupon7b upon7 en7 vdd vdd pmos_lvt l=20n nfin=1      $ one leg, as Npupon6b
Nupoff7a upoff7 upb upoff7x vss nmos_lvt l=20n nfin=1  $ one leg, as Nupoff6a
Nupoff7b upoff7x en7 vcp vss nmos_lvt l=20n nfin=1    $ one leg, as Nupoff6b
Npupoff7a upoff7 upb vdd vdd pmos_lvt l=20n nfin=1    $ one leg, as Npupoff6a
Npupoff7b upoff7 en7 vdd vdd pmos_lvt l=20n nfin=1    $ one leg, as Npupoff6b
Npdnon8a dnon8x dnb vcn vdd pmos_lvt l=20n nfin=2     $ one leg, as Npdnon6a
Npdnon8b dnon8 en8b dnon8x vdd pmos_lvt l=20n nfin=2  $ one leg, as Npdnon6b
Ndnon8a dnon8 dnb vss vss nmos_lvt l=20n nfin=1       $ one leg, as Ndnon6a
Ndnon8b dnon8 en8b vss vss nmos_lvt l=20n nfin=1      $ one leg, as Ndnon6b
Npdnoff8a dnoff8x dn vcn vdd pmos_lvt l=20n nfin=2    $ one leg, as Npdnoff6a
Npdnoff8b dnoff8 en8b dnoff8x vdd pmos_lvt l=20n nfin=2  $ one leg, as Npdnoff6b
Ndnoff8a dnoff8 dn vss vss nmos_lvt l=20n nfin=1      $ one leg, as Ndnoff6a
Ndnoff8b dnoff8 en8b vss vss nmos_lvt l=20n nfin=1    $ one leg, as Ndnoff6b
Nupon8a upon8 up upon8x vss nmos_lvt l=20n nfin=1     $ one leg, as Nupon6a
Nupon8b upon8x en8 vcp vss nmos_lvt l=20n nfin=1      $ one leg, as Nupon6b
Npupon8a upon8 up vdd vdd pmos_lvt l=20n nfin=1       $ one leg, as Npupon6a
Npupon8b upon8 en8 vdd vdd pmos_lvt l=20n nfin=1      $ one leg, as Npupon6b
Nupoff8a upoff8 upb upoff8x vss nmos_lvt l=20n nfin=1  $ one leg, as Nupoff6a
Nupoff8b upoff8x en8 vcp vss nmos_lvt l=20n nfin=1    $ one leg, as Nupoff6b
Npupoff8a upoff8 upb vdd vdd pmos_lvt l=20n nfin=1    $ one leg, as Npupoff6a
Npupoff8b upoff8 en8 vdd vdd pmos_lvt l=20n nfin=1    $ one leg, as Npupoff6b

* DOWN LEGS
* Each group has its own cascodes at the unit density, so 6, 7 and 8 legs give exact multiples.
Nsrc6 an6 ibias vss vss nmos_lvt l=40n nfin=24        $ six 10 uA legs, 4 fins each as in the input leg
Ncason6 vctrl dnon6 an6 vss nmos_lvt l=20n nfin=12     $ 2 fins a leg, 5 uA per fin, Vgs near 0.35 V ss
Ncasoff6 vbuf dnoff6 an6 vss nmos_lvt l=20n nfin=12   $ as Ncason6
Nsrc7 an7 ibias vss vss nmos_lvt l=40n nfin=4         $ one 10 uA leg, as Nsrc6
Ncason7 vctrl dnon7 an7 vss nmos_lvt l=20n nfin=2     $ one leg, as Ncason6
Ncasoff7 vbuf dnoff7 an7 vss nmos_lvt l=20n nfin=2    $ as Ncason7
Nsrc8 an8 ibias vss vss nmos_lvt l=40n nfin=4         $ one 10 uA leg, as Nsrc6
Ncason8 vctrl dnon8 an8 vss nmos_lvt l=20n nfin=2     $ one leg, as Ncason6
Ncasoff8 vbuf dnoff8 an8 vss nmos_lvt l=20n nfin=2    $ as Ncason8

* UP LEGS
Npsrc6 ap6 vbp vdd vdd pmos_lvt l=40n nfin=36         $ six 10 uA legs, 1.7 uA per fin, gm/ID 15 ss L40
Npcason6 vctrl upon6 ap6 vdd pmos_lvt l=20n nfin=18    $ 3 fins a leg, 3.3 uA per fin
Npcasoff6 vbuf upoff6 ap6 vdd pmos_lvt l=20n nfin=18  $ as Npcason6
Npsrc7 ap7 vbp vdd vdd pmos_lvt l=40n nfin=6          $ one 10 uA leg, as Npsrc6
Npcason7 vctrl upon7 ap7 vdd pmos_lvt l=20n nfin=3    $ one leg, as Npcason6
Npcasoff7 vbuf upoff7 ap7 vdd pmos_lvt l=20n nfin=3   $ as Npcason7
Npsrc8 ap8 vbp vdd vdd pmos_lvt l=40n nfin=6          $ one 10 uA leg, as Npsrc6
Npcason8 vctrl upon8 ap8 vdd pmos_lvt l=20n nfin=3    $ one leg, as Npcason6
Npcasoff8 vbuf upoff8 ap8 vdd pmos_lvt l=20n nfin=3   $ as Npcason8

* REPLICA
Nprsrc apr vbp vdd vdd pmos_lvt l=40n nfin=6          $ one leg at the unit density
Nprcas rep vcp apr vdd pmos_lvt l=20n nfin=3          $ unit up cascode, held on at vcp
Nrcas rep vcn anr vss nmos_lvt l=20n nfin=2           $ unit down cascode, held on at vcn
Nrsrc anr ibias vss vss nmos_lvt l=40n nfin=4         $ 10 uA down leg, as Nrefsrc

* REPLICA AMPLIFIER
* Complementary inputs summed on one output, so either pair holds the loop over the whole window.
Nat ta ibias vss vss nmos_lvt l=40n nfin=4            $ 10 uA tail
Na1 da1 rep ta vss nmos_lvt l=40n nfin=4              $ NMOS input pair, 5 uA each at balance
Na2 vbp vctrl ta vss nmos_lvt l=40n nfin=4            $ as Na1
Npal1 da1 da1 vdd vdd pmos_lvt l=40n nfin=4           $ mirror load of the NMOS pair
Npal2 vbp da1 vdd vdd pmos_lvt l=40n nfin=4           $ as Npal1
Npat tpa gp vdd vdd pmos_lvt l=20n nfin=3             $ 10 uA tail
Npa1 ea1 rep tpa vdd pmos_lvt l=40n nfin=6            $ PMOS input pair, 5 uA each at balance
Npa2 vbp vctrl tpa vdd pmos_lvt l=40n nfin=6          $ as Npa1
Nal1 ea1 ea1 vss vss nmos_lvt l=40n nfin=4            $ mirror load of the PMOS pair
Nal2 vbp ea1 vss vss nmos_lvt l=40n nfin=4            $ as Nal1
Cvbp vbp vdd {1p*cscale}                              $ dominant pole of the replica loop

* OFF-SIDE BUFFER
* While only one side is on, the other side's off path takes or gives the whole pump current at vbuf,
* so the output stage is sized for it and vbuf stays at vctrl for any up and down pattern.
Nbt tb ibias vss vss nmos_lvt l=40n nfin=4            $ 10 uA tail
Nb1 db1 vbuf tb vss nmos_lvt l=40n nfin=4             $ as Na1
Nb2 ob vctrl tb vss nmos_lvt l=40n nfin=4             $ as Na2
Npbl1 db1 db1 vdd vdd pmos_lvt l=40n nfin=4           $ as Npal1
Npbl2 ob db1 vdd vdd pmos_lvt l=40n nfin=4            $ as Npal2
Npbt tpb gp vdd vdd pmos_lvt l=20n nfin=3             $ 10 uA tail
Npb1 eb1 vbuf tpb vdd pmos_lvt l=40n nfin=6           $ as Npa1
Npb2 ob vctrl tpb vdd pmos_lvt l=40n nfin=6           $ as Npa2
Nbl1 eb1 eb1 vss vss nmos_lvt l=40n nfin=4            $ as Nal1
Nbl2 ob eb1 vss vss nmos_lvt l=40n nfin=4             $ as Nal2
Npbo vbuf vbp vdd vdd pmos_lvt l=40n nfin=60          $ ten up legs, so it can source the whole pump current
Nbo vbuf ob vss vss nmos_lvt l=20n nfin=16            $ sinks 2.25 times the pump current at Vgs 0.45 V ss
Ccomp vbuf ob {200f*cscale}                           $ Miller, about 300 MHz unity gain
Cvbuf vbuf vss {500f*cscale}

* WIRE LOAD
Cw_vctrl vctrl vss {cwire}
Cw_bref bref vss {cwire}
Cw_gp gp vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vcn vcn vss {cwire}
Cw_gn gn vss {cwire}
Cw_en8b en8b vss {cwire}
Cw_en7b en7b vss {cwire}
Cw_en7 en7 vss {cwire}
Cw_en8 en8 vss {cwire}
Cw_dnon7 dnon7 vss {cwire}
Cw_dnon7x dnon7x vss {cwire}
Cw_dnoff7 dnoff7 vss {cwire}
Cw_dnoff7x dnoff7x vss {cwire}
Cw_upon7 upon7 vss {cwire}
Cw_upon7x upon7x vss {cwire}
Cw_upoff7 upoff7 vss {cwire}
Cw_upoff7x upoff7x vss {cwire}
Cw_dnon8 dnon8 vss {cwire}
Cw_dnon8x dnon8x vss {cwire}
Cw_dnoff8 dnoff8 vss {cwire}
Cw_dnoff8x dnoff8x vss {cwire}
Cw_upon8 upon8 vss {cwire}
Cw_upon8x upon8x vss {cwire}
Cw_upoff8 upoff8 vss {cwire}
Cw_upoff8x upoff8x vss {cwire}
Cw_dnon6 dnon6 vss {cwire}
Cw_dnon6x dnon6x vss {cwire}
Cw_dnoff6 dnoff6 vss {cwire}
Cw_dnoff6x dnoff6x vss {cwire}
Cw_upon6 upon6 vss {cwire}
Cw_upon6x upon6x vss {cwire}
Cw_upoff6 upoff6 vss {cwire}
Cw_upoff6x upoff6x vss {cwire}
Cw_an6 an6 vss {cwire}
Cw_an7 an7 vss {cwire}
Cw_an8 an8 vss {cwire}
Cw_ap6 ap6 vss {cwire}
Cw_ap7 ap7 vss {cwire}
Cw_ap8 ap8 vss {cwire}
Cw_vbuf vbuf vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_apr apr vss {cwire}
Cw_rep rep vss {cwire}
Cw_anr anr vss {cwire}
Cw_ta ta vss {cwire}
Cw_da1 da1 vss {cwire}
Cw_tpa tpa vss {cwire}
Cw_ea1 ea1 vss {cwire}
Cw_tb tb vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_tpb tpb vss {cwire}
Cw_eb1 eb1 vss {cwire}
Cw_ob ob vss {cwire}
.ends
