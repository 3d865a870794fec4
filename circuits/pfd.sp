.subckt pfd ref fb hold1 hold0 up upb dn dnb vdd vss
* FLIP-FLOPS
Xffup vss vdd ref vdd resetn vdd qnup DFFASRHQNx1_ASAP7_75t_L
Xffdn vss vdd fb vdd resetn vdd qndn DFFASRHQNx1_ASAP7_75t_L

* UP DRIVER
* The pass gate matches the last inverter, so up and upb cross together at the pump switches.
Npua qup qnup vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins: an 8-fin load is what the x1 flip-flop output drives well
Nnua qup qnup vss vss nmos_lvt l=20n nfin=4        $ as the PMOS, Ion per fin within 10% at tt
Npub qnupb qup vdd vdd pmos_lvt l=20n nfin=10      $ 10 fins: fan-out of 3 into the last inverter and the pass gate
Nnub qnupb qup vss vss nmos_lvt l=20n nfin=10      $ as the PMOS
Npuc up qnupb vdd vdd pmos_lvt l=20n nfin=16       $ 16 fins: 24 switch fins (1.3 fF) with 2 ps edges at tt
Nnuc up qnupb vss vss nmos_lvt l=20n nfin=13       $ 13 fins: with the 16-fin PMOS, balances the pair skew of up and dn
Nput upb vss qnupb vdd pmos_lvt l=20n nfin=5       $ pass gate, 5 and 4 fins: crossing within 1 ps of the inverter at tt
Nnut upb vdd qnupb vss nmos_lvt l=20n nfin=4       $ see Nput

* DOWN DRIVER
Npda qdn qndn vdd vdd pmos_lvt l=20n nfin=4        $ as Npua
Nnda qdn qndn vss vss nmos_lvt l=20n nfin=4        $ as Nnua
Npdb qndnb qdn vdd vdd pmos_lvt l=20n nfin=10      $ as Npub
Nndb qndnb qdn vss vss nmos_lvt l=20n nfin=10      $ as Nnub
Npdc dn qndnb vdd vdd pmos_lvt l=20n nfin=16       $ as Npuc
Nndc dn qndnb vss vss nmos_lvt l=20n nfin=13       $ as Nnuc
Npdt dnb vss qndnb vdd pmos_lvt l=20n nfin=5       $ as Nput
Nndt dnb vdd qndnb vss nmos_lvt l=20n nfin=4       $ as Nnut

* BOTH OUTPUTS HIGH
* Taken from the buffered outputs, whose sharp edges keep the reset timing nearly independent of the phase error.
Xboth vss vdd qup qdn bothn NAND2xp5_ASAP7_75t_L

* RESET DELAY
Npdl both bothn vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: about 37 ps from the later flip-flop output to resetn at tt
Nndl both bothn vss vss nmos_lvt l=20n nfin=2      $ as the PMOS

* HOLD AND RESET
* hold1 or hold0 forces resetn low through the second NOR input, which is static in normal operation.
Xhold vss vdd hold1 hold0 run NOR2xp33_ASAP7_75t_L
Xholdinv vss vdd run held INVx1_ASAP7_75t_L
Xreset vss vdd both held resetn NOR2x1_ASAP7_75t_L

Cqnup qnup vss {cwire}
Cqup qup vss {cwire}
Cqnupb qnupb vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cqndn qndn vss {cwire}
Cqdn qdn vss {cwire}
Cqndnb qndnb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cbothn bothn vss {cwire}
Cboth both vss {cwire}
Crun run vss {cwire}
Cheld held vss {cwire}
Cresetn resetn vss {cwire}
.ends
