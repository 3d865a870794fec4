.subckt duty_avg clk clkb chop zero avg_p avg_n vdd vss

* AVERAGES
* The first pole sets the time constant, 31 ns at tt and 20 ns at ff. The strobe is locked to
* the clock, so ripple is sampled at a fixed phase and reads as duty. The first pole leaves about
* 1.5 mV of ripple at 4 GHz, and the second pole (4 ns at tt) takes it to tens of microvolts.
Rap clk a1 {62.5k*rscale}   $ 62.5 kOhm and 500 fF: 20 ns at ff
Cap a1 vss {500f*cscale}    $ 500 fF: the comparator's kickback moves it by about 1 mV
Ran a1 a {40k*rscale}       $ 40 kOhm and 100 fF: the second pole, 4 ns
Can a vss {100f*cscale}
Rbp clkb b1 {62.5k*rscale}  $ as Rap
Cbp b1 vss {500f*cscale}    $ as Cap
Rbn b1 b {40k*rscale}       $ as Ran
Cbn b vss {100f*cscale}

* SWITCH DECODE
* selpa: avg_p on a unless chopped; selnb: avg_n on b unless chopped or zeroed.
Npzb zb zero vdd vdd pmos_lvt l=20n nfin=1          $ minimum logic
Nnzb zb zero vss vss nmos_lvt l=20n nfin=1          $ minimum logic
Npsa1 selpa chop vdd vdd pmos_lvt l=20n nfin=1      $ nand, minimum
Npsa2 selpa zb vdd vdd pmos_lvt l=20n nfin=1        $ nand, minimum
Nnsa1 selpa chop nsa vss nmos_lvt l=20n nfin=2      $ 2 fins: series pull-down of the nand
Nnsa2 nsa zb vss vss nmos_lvt l=20n nfin=2          $ as Nnsa1
Nppb selpb selpa vdd vdd pmos_lvt l=20n nfin=1      $ minimum logic
Nnpb selpb selpa vss vss nmos_lvt l=20n nfin=1      $ minimum logic
Npnb1 pnb chop vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: series pull-up of the nor
Npnb2 selnb zero pnb vdd pmos_lvt l=20n nfin=2      $ as Npnb1
Nnnb1 selnb chop vss vss nmos_lvt l=20n nfin=1      $ nor, minimum
Nnnb2 selnb zero vss vss nmos_lvt l=20n nfin=1      $ nor, minimum
Npna selna selnb vdd vdd pmos_lvt l=20n nfin=1      $ minimum logic
Nnna selna selnb vss vss nmos_lvt l=20n nfin=1      $ minimum logic

* CHOPPING AND ZERO SWITCHES
* Transmission gates of one fin: at half supply both halves conduct, and the comparator's input
* settles in well under a nanosecond. Every average sees two gates, so their charge is alike.
Nnap a selpa avg_p vss nmos_lvt l=20n nfin=1        $ minimum, least charge on the average
Npap a selpb avg_p vdd pmos_lvt l=20n nfin=1        $ minimum
Nnbp b selpb avg_p vss nmos_lvt l=20n nfin=1        $ minimum
Npbp b selpa avg_p vdd pmos_lvt l=20n nfin=1        $ minimum
Nnbn b selnb avg_n vss nmos_lvt l=20n nfin=1        $ minimum
Npbn b selna avg_n vdd pmos_lvt l=20n nfin=1        $ minimum
Nnan a selna avg_n vss nmos_lvt l=20n nfin=1        $ minimum
Npan a selnb avg_n vdd pmos_lvt l=20n nfin=1        $ minimum

* COMPARATOR INPUTS
* The comparator's kickback through unequal switches read as up to 10 mV of offset. These
* capacitors hold both inputs through the decision, and the switches recharge them between strobes.
Cinp avg_p vss {20f*cscale}   $ 20 fF: 50 fF gives the same trim codes
Cinn avg_n vss {20f*cscale}   $ as Cinp

* WIRE LOAD
Cw_a1 a1 vss {cwire}
Cw_a a vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b b vss {cwire}
Cw_zb zb vss {cwire}
Cw_selpa selpa vss {cwire}
Cw_nsa nsa vss {cwire}
Cw_selpb selpb vss {cwire}
Cw_pnb pnb vss {cwire}
Cw_selnb selnb vss {cwire}
Cw_selna selna vss {cwire}
Cw_avg_p avg_p vss {cwire}
Cw_avg_n avg_n vss {cwire}
.ends
