.subckt delay_cell inp inn outp outn vbp nbias vfine b3 b2 b1 b0 vdd vss
Ninp outn inp tail vss nmos_lvt l=20n nfin=64
Ninn outp inn tail vss nmos_lvt l=20n nfin=64
Nextra outp vbp tail vss nmos_lvt l=20n nfin=4
.ends
