.subckt ref_buf ref_in ref vdd vss
* INPUT INVERTER
Npin mid ref_in vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: 0.2 fF on the 1 kOhm source, turns its 20 ps edge into about 6 ps
Nnin mid ref_in vss vss nmos_lvt l=20n nfin=2   $ equal fins, Ion per fin within 10% of the PMOS at tt

* CLOCK DRIVER
Npout ref mid vdd vdd pmos_lvt l=20n nfin=4     $ 4 fins: 3 ps (20-80%) into the flip-flop clock pin at tt, 0.2 uW
Nnout ref mid vss vss nmos_lvt l=20n nfin=4     $ equal fins, as Nnin

Cmid mid vss {cwire}
Cref ref vss {cwire}
.ends
