.subckt vc_monitor vctrl strobe vc_low vc_high enable vdd vss

* ALARM LEVELS
* The levels come from a divider of vdd of their own: bias_gen's v_lo and v_hi pass through
* followers whose offsets spread them by 10 to 17 mV sigma, and ideal resistors carry no
* mismatch. Taps at 11/35 and 24/35 of vdd sit nearest 0.22 V and vdd - 0.22 V over 0.665 to
* 0.735 V, 11 mV off at either end of the supply.
Rtop vdd hi_ref {55k*rscale}    $ 11/35 of the string: hi_ref at 24/35 vdd
Rmid hi_ref lo_ref {65k*rscale} $ 13/35 of the string
Rbot lo_ref foot {54.6k*rscale} $ 11/35 of the string less Nfoot's 0.4 kOhm; 175 kOhm in all, 2.8 uW at 0.7 V

* STRING SWITCH
* Enable low opens the string at its foot and both taps rise to vdd: nothing floats, and the
* dynamic comparators draw no current there. Rbot is short by the switch's on-resistance at ss
* 125 C over rscale (0.46 kOhm / 1.2), since vc_high's window margin is least at ss; the tt
* figure would raise its level there by 0.07 mV. At tt and ff the levels sit up to 0.26 mV low.
* After enable rises the taps are within 0.1 mV in 1.3 us at ss, inside the 2 us bias wait.
Nfoot foot enable vss vss nmos_lvt l=20n nfin=16 $ 16 fins: 0.33 kOhm on at tt, 0.46 at ss 125 C; 36 nA off at ss 125 C

* KICKBACK DECOUPLING
* Each decision pulls charge from both comparator inputs and the precharge returns it, so the
* taps carry no mean current, but the tap must hold through the decision.
Clo lo_ref vss {2p*cscale}      $ 2 pF: a decision moves the tap by about 0.5 mV
Chi hi_ref vss {2p*cscale}      $ as Clo

* The same charge on vctrl, one kick on every reference edge, sits in the loop. The comparators see
* vctrl through an RC far slower than a cycle, so the loop sees only what leaks back through it.
Rsense vctrl sense {1meg*rscale} $ 1 MOhm: far above C2's 11 kOhm at the loop's crossover, so the loop keeps its filter
Csense sense vss {1p*cscale}    $ 1 pF: 1 us with Rsense, a kick moves it about 2 mV; the alarm lags about 5 us

* WINDOW ALARMS
* The comparators have no trim, so the trim pins sit at code 8.
Xlow lo_ref sense strobe vc_low vdd vss vss vss vdd vss strongarm
Xhigh sense hi_ref strobe vc_high vdd vss vss vss vdd vss strongarm

* WIRE LOAD
Cw_lo_ref lo_ref vss {cwire}
Cw_hi_ref hi_ref vss {cwire}
Cw_sense sense vss {cwire}
Cw_foot foot vss {cwire}
.ends
