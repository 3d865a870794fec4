.subckt clk_buf in out outb vdd vss

* SPLIT
Npa a in vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: Ion 38.9 against 43.3 uA a fin at tt, equal edges from 4 NMOS fins
Nna a in vss vss nmos_lvt l=20n nfin=4 $ 4 fins: half the threshold mismatch of 2, for quadrature
Npb b a vdd vdd pmos_lvt l=20n nfin=6 $ as Npa
Nnb b a vss vss nmos_lvt l=20n nfin=4 $ as Nna

* An always-on transmission gate in the complement path stands in for the delay of Npb and Nnb.
Nptg a vss a2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: about one inverter delay
Nntg a vdd a2 vss nmos_lvt l=20n nfin=4 $ as Nptg

* ALIGNMENT LATCHES
Npla b a2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulls the split edges together, half the inverters
Nnla b a2 vss vss nmos_lvt l=20n nfin=2 $ as Npla
Nplb a2 b vdd vdd pmos_lvt l=20n nfin=2 $ as Npla
Nnlb a2 b vss vss nmos_lvt l=20n nfin=2 $ as Npla
Nplc d c vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: aligns the predriver edges
Nnlc d c vss vss nmos_lvt l=20n nfin=4 $ as Nplc
Npld c d vdd vdd pmos_lvt l=20n nfin=4 $ as Nplc
Nnld c d vss vss nmos_lvt l=20n nfin=4 $ as Nplc

* PREDRIVERS
Nppc c a2 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as Npa in ratio, fanout 3 into the drivers
Nnpc c a2 vss vss nmos_lvt l=20n nfin=6 $ 6 fins
Nppd d b vdd vdd pmos_lvt l=20n nfin=8 $ as Nppc
Nnpd d b vss vss nmos_lvt l=20n nfin=6 $ as Nnpc

* DRIVERS
Npdo out d vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: half the delay mismatch of 10, for quadrature; 10 gave a 24 ps edge into 10 fF
Nndo out d vss vss nmos_lvt l=20n nfin=16 $ 16 fins: Ion 43.3 uA a fin at tt
Npdb outb c vdd vdd pmos_lvt l=20n nfin=20 $ as Npdo
Nndb outb c vss vss nmos_lvt l=20n nfin=16 $ as Nndo

* WIRE LOAD
Cwa a vss {cwire}
Cwa2 a2 vss {cwire}
Cwb b vss {cwire}
Cwc c vss {cwire}
Cwd d vss {cwire}
Cwout out vss {cwire}
Cwoutb outb vss {cwire}
.ends
