.subckt clk_buf in out outb vdd vss

* SPLIT
Npa a in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: Ion 38.9 against 43.3 uA a fin at tt, equal edges from 2 NMOS fins
Nna a in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the converter
Npb b a vdd vdd pmos_lvt l=20n nfin=3 $ as Npa
Nnb b a vss vss nmos_lvt l=20n nfin=2 $ as Nna

* An always-on transmission gate in the complement path stands in for the delay of Npb and Nnb.
Nptg a vss a2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: about one inverter delay
Nntg a vdd a2 vss nmos_lvt l=20n nfin=2 $ as Nptg

* ALIGNMENT LATCHES
Npla b a2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: pulls the split edges together
Nnla b a2 vss vss nmos_lvt l=20n nfin=1 $ as Npla
Nplb a2 b vdd vdd pmos_lvt l=20n nfin=1 $ as Npla
Nnlb a2 b vss vss nmos_lvt l=20n nfin=1 $ as Npla
Nplc d c vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: aligns the predriver edges
Nnlc d c vss vss nmos_lvt l=20n nfin=2 $ as Nplc
Npld c d vdd vdd pmos_lvt l=20n nfin=2 $ as Nplc
Nnld c d vss vss nmos_lvt l=20n nfin=2 $ as Nplc

* PREDRIVERS
Nppc c a2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as Npa in ratio, fanout 3 into the drivers
Nnpc c a2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins
Nppd d b vdd vdd pmos_lvt l=20n nfin=4 $ as Nppc
Nnpd d b vss vss nmos_lvt l=20n nfin=3 $ as Nnpc

* DRIVERS
Npdo out d vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins: 24 ps edge (10-90%) into 10 fF at tt, out and outb within 1 ps
Nndo out d vss vss nmos_lvt l=20n nfin=8 $ 8 fins: Ion 43.3 uA a fin at tt
Npdb outb c vdd vdd pmos_lvt l=20n nfin=10 $ as Npdo
Nndb outb c vss vss nmos_lvt l=20n nfin=8 $ as Nndo

* WIRE LOAD
Cwa a vss {cwire}
Cwa2 a2 vss {cwire}
Cwb b vss {cwire}
Cwc c vss {cwire}
Cwd d vss {cwire}
Cwout out vss {cwire}
Cwoutb outb vss {cwire}
.ends
