.subckt vc_monitor vctrl v_lo v_hi strobe vc_low vc_high vdd vss

* REFERENCE DECOUPLING
* vctrl sits on the filter's C2, but v_lo and v_hi come from followers with about 0.5 kOhm at
* the comparators' speed, so the kickback of each decision pulled the level and not vctrl: vc_high
* tripped 6.7 mV early at tt. Each level reaches its comparator through an RC of its own.
Rlo v_lo lo_ref {10k*rscale}  $ 10 kOhm: the follower sees the capacitor only below 8 MHz
Clo lo_ref vss {2p*cscale}    $ 2 pF: a decision moves it by about 0.5 mV
Rhi v_hi hi_ref {10k*rscale}  $ as Rlo
Chi hi_ref vss {2p*cscale}    $ as Clo

* WINDOW ALARMS
* The comparators have no trim, so the trim pins sit at code 8.
Xlow lo_ref vctrl strobe vc_low vdd vss vss vss vdd vss strongarm
Xhigh vctrl hi_ref strobe vc_high vdd vss vss vss vdd vss strongarm

* WIRE LOAD
Cw_lo_ref lo_ref vss {cwire}
Cw_hi_ref hi_ref vss {cwire}
.ends
