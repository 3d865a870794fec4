.subckt tune_vi vctrl v_mid nbias vfine en vdd vss

* TAIL BIAS
Nsref pg en ref vss nmos_lvt l=20n nfin=2 $ enable switch, fins as its leg
Nref ref nbias vss vss nmos_lvt l=40n nfin=2 $ unit of nbias, 10 uA
Npg pg pg vdd vdd pmos_lvt l=40n nfin=64 $ 64 fins: weak inversion, so the tails keep their current down to 0.07 V
Nta sa pg vdd vdd pmos_lvt l=40n nfin=32 $ half of Npg, 5 uA
Ntb sb pg vdd vdd pmos_lvt l=40n nfin=32 $ as Nta

* DEGENERATED PAIR
* PMOS inputs, because vctrl reaches 0.22 V. At the top of the window the vctrl device runs
* near 0.15 V of gate drive, so it is wide enough to carry its share at ff and -40 C.
Npa vss vctrl sa vdd pmos_lvt l=20n nfin=128 $ 128 fins: still carries its share near 0.15 V of gate drive at ff, -40 C
Npb vfine v_mid sb vdd pmos_lvt l=20n nfin=128 $ as Npa
Rdeg sa sb {24k*rscale}

* OUTPUT DIODE
* The vctrl side drains to vss, because a diode there leaves the device no drop at 0.22 V and 125 C.
Ndf vfine vfine vss vss nmos_lvt l=40n nfin=2 $ unit diode, 10 uA design current; the ring's fine legs mirror it

* WIRE LOAD
Cw_pg pg vss {cwire}
Cw_ref ref vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_vfine vfine vss {cwire}
.ends
