.subckt pll_core ref_in clk_i clk_ib clk_q clk_qb fb_clk vctrl enable b3 b2 b1 b0 ds1 ds0 vh1 vh0
+ ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vc_low vc_high vdd vss
* lizard_quad without the duty detectors, which act on nothing in the loop; the whole-loop
* benches simulate this level.

* REFERENCE AND PHASE DETECTOR
Xref ref_in ref vdd vss ref_buf
* The divider's flip-flop gives the feedback a 33 ps edge against 4 ps from ref_buf, and the
* flip-flop clock pins trigger later on the slower edge, which put the locked feedback 10 ps
* ahead at tt. The same receiver on both inputs gives both pins the same edge.
Xfbbuf fb_clk fb vdd vss ref_buf
Xpfd ref fb vh1 vh0 up upb dn dnb vdd vss pfd

* PUMP, FILTER AND BIAS
Xcp up upb dn dnb ds1 ds0 icp vctrl vdd vss charge_pump
Xlf vctrl vh1 vh0 v_lo v_mid v_hi vdd vss loop_filter
Xbias enable nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd vss bias_gen
* The comparators are dynamic and take no bias, so the comparator current ends in a diode.
Ncmp icmp icmp vss vss nmos_lvt l=40n nfin=1          $ diode load, 2 uA on one fin

* OSCILLATOR, OUTPUTS AND DIVIDER
Xvco vctrl v_tune nbias vswing b3 b2 b1 b0 enable ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 clk_i clk_ib clk_q clk_qb div_clk
+ vdd vss vco
Xdiv div_clk ds1 ds0 fb_clk vdd vss divider

* WINDOW ALARMS
Xmon vctrl ref vc_low vc_high enable vdd vss vc_monitor

Cw_ref ref vss {cwire}
Cw_fbpfd fb vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_icp icp vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_lo v_lo vss {cwire}
Cw_mid v_mid vss {cwire}
Cw_tune v_tune vss {cwire}
Cw_hi v_hi vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_vswing vswing vss {cwire}
Cw_icmp icmp vss {cwire}
Cw_div div_clk vss {cwire}
Cw_fb fb_clk vss {cwire}
.ends pll_core
