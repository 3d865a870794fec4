* lizard_quad top level
* Ports: ref_in, outputs, fb_clk, vctrl (analog test point), enable, band, div_sel, vc_hold, trims,
* comparator trims, duty detector controls and decisions, window alarms, supplies.
.subckt lizard_quad ref_in clk_i clk_ib clk_q clk_qb fb_clk vctrl enable b3 b2 b1 b0 ds1 ds0 vh1 vh0
+ ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 ci3 ci2 ci1 ci0 cq3 cq2 cq1 cq0 strobe chop zero duty_i_hi duty_q_hi
+ vc_low vc_high vdd vss

* LOOP, OUTPUTS AND WINDOW ALARMS
Xcore ref_in clk_i clk_ib clk_q clk_qb fb_clk vctrl enable b3 b2 b1 b0 ds1 ds0 vh1 vh0
+ ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vc_low vc_high vdd vss pll_core

* DUTY DETECTORS
Xdet_i clk_i clk_ib strobe chop zero ci3 ci2 ci1 ci0 duty_i_hi vdd vss duty_det
Xdet_q clk_q clk_qb strobe chop zero cq3 cq2 cq1 cq0 duty_q_hi vdd vss duty_det
.ends lizard_quad
