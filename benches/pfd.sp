pfd and ref_buf testbench
.param lead=0 hold0_on=0 hold1_on=0
* With the default 1 pA absolute tolerance the ff runs crawl and can stop with a time step too small.
.options method=trap abstol=1e-10
.csparam rbias_ohm={37k*rscale}

* SUPPLIES
Vbuf vddbuf 0 {vdd}
Vfbbuf vddfb 0 {vdd}
Vpfd vddpfd 0 {vdd}
Vcp vddcp 0 {vdd}

* REFERENCE AND FEEDBACK
* The feedback edge is delayed by lead, so a positive lead means the reference leads.
Vref refsrc 0 PULSE(0 {vdd} 0.3n 20p 20p 1.98n 4n)
Rref refsrc ref_in 1k
Xrefbuf ref_in ref vddbuf 0 ref_buf
Vfb fbsrc 0 PULSE(0 {vdd} {0.3n+lead} 20p 20p 1.98n 4n)
Rfb fbsrc fb_in 1k
Xfbbuf fb_in fb vddfb 0 ref_buf  $ stands in for the divider output stage

* HOLD
* hold0 covers the edges at 4.3 and 8.3 ns, hold1 those at 12.3 and 16.3 ns.
* The 2 fF stand for the route from the logic. Without them the 1 kOhm into one small gate is so
* stiff that the ff run stops with a time step too small when the hold is released.
Vhold0 h0src 0 PULSE(0 {vdd*hold0_on} 3.3n 20p 20p 8n 100n)
Rhold0 h0src hold0 1k
Chold0 hold0 0 2f
Vhold1 h1src 0 PULSE(0 {vdd*hold1_on} 11.3n 20p 20p 8n 100n)
Rhold1 h1src hold1 1k
Chold1 hold1 0 2f

* DUT
Xpfd ref fb hold1 hold0 up upb dn dnb vddpfd 0 pfd
Cwup up 0 {cwire}
Cwupb upb 0 {cwire}
Cwdn dn 0 {cwire}
Cwdnb dnb 0 {cwire}

* CHARGE PUMP LOAD
* Eight legs (div_sel 1x) into vctrl held at mid-supply, where the loop locks.
Xcp up upb dn dnb vddcp 0 ibias vctrl vddcp 0 charge_pump
Rbias vddcp ibias {37k*rscale}  $ 10 uA at tt, moving as 1/rscale like the bias generator output
Vvctrl vctrl 0 {vdd/2}

.control
set num_threads=1

* ALIGNED EDGES
tran 1p 6.2n 0 1p
let half = 0.5*v(vddpfd)[0]
meas tran tref when v(ref)=$&half rise=2
meas tran tfb when v(fb)=$&half rise=2
meas tran tupr when v(up)=$&half rise=2
meas tran tupf when v(up)=$&half fall=2
meas tran tdnr when v(dn)=$&half rise=2
meas tran tdnf when v(dn)=$&half fall=2
meas tran tupbf when v(upb)=$&half fall=2
meas tran tupbr when v(upb)=$&half rise=2
meas tran tdnbf when v(dnb)=$&half fall=2
meas tran tdnbr when v(dnb)=$&half rise=2
meas tran tqnup when v(xpfd.qnup)=$&half fall=2
meas tran tqndn when v(xpfd.qndn)=$&half fall=2
meas tran tresetn when v(xpfd.resetn)=$&half fall=2
meas tran ipfd avg i(vpfd) from=2.2n to=6.2n
meas tran ibuf avg i(vbuf) from=2.2n to=6.2n
meas tran vbias avg v(ibias) from=3.5n to=4.2n
* pump charge of the measured cycle, less the quiescent current before it
meas tran ileak0 avg i(vvctrl) from=3.5n to=4.2n
meas tran qcp0 integ i(vvctrl) from=4.25n to=4.75n
let pulse_start = tupr
if tdnr > tupr
  let pulse_start = tdnr
end
let pulse_end = tupf
if tdnf < tupf
  let pulse_end = tdnf
end
let later_output = tqnup
if tqndn > tqnup
  let later_output = tqndn
end
let reset_pulse_ps = (pulse_end - pulse_start)*1e12
let reset_delay_ps = (tresetn - later_output)*1e12
let up_dn_skew_ps = (tupr - tdnr)*1e12
let up_dn_fall_skew_ps = (tupf - tdnf)*1e12
let switch_on_skew_ps = (tupbf - tdnr)*1e12
let input_skew_ps = (tfb - tref)*1e12
let skews = vector(4)
let skews[0] = abs(tupr - tupbf)
let skews[1] = abs(tupf - tupbr)
let skews[2] = abs(tdnr - tdnbf)
let skews[3] = abs(tdnf - tdnbr)
let pair_skew_ps = vecmax(skews)*1e12
let power_uw = -ipfd*2*half*1e6
let ref_buf_power_uw = -ibuf*2*half*1e6
let pump_bias_ua = (2*half - vbias)/rbias_ohm*1e6
let up_width_0ps_ps = (tupf - tupr)*1e12
let pump_charge_0ps_fc = (qcp0 - ileak0*0.5e-9)*1e15
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "up_dn_fall_skew_ps = $&up_dn_fall_skew_ps"
echo "switch_on_skew_ps = $&switch_on_skew_ps"
echo "pair_skew_ps = $&pair_skew_ps"
echo "power_uw = $&power_uw"
echo "ref_buf_power_uw = $&ref_buf_power_uw"
echo "input_skew_ps = $&input_skew_ps"
echo "pump_bias_ua = $&pump_bias_ua"
echo "up_width_0ps_ps = $&up_width_0ps_ps"
echo "pump_charge_0ps_fc = $&pump_charge_0ps_fc"

* REFERENCE LEADS BY 5 PS
alterparam lead=5p
reset
tran 1p 4.8n 0 1p
let half = 0.5*v(vddpfd)[0]
meas tran tupr5 when v(up)=$&half rise=2
meas tran tupf5 when v(up)=$&half fall=2
meas tran ileak5 avg i(vvctrl) from=3.5n to=4.2n
meas tran qcp5 integ i(vvctrl) from=4.25n to=4.75n
let up_width_5ps_ps = (tupf5 - tupr5)*1e12
let pump_charge_5ps_fc = (qcp5 - ileak5*0.5e-9)*1e15
echo "up_width_5ps_ps = $&up_width_5ps_ps"
echo "pump_charge_5ps_fc = $&pump_charge_5ps_fc"

* REFERENCE LEADS BY 10 PS
alterparam lead=10p
reset
tran 1p 4.8n 0 1p
let half = 0.5*v(vddpfd)[0]
meas tran tupr10 when v(up)=$&half rise=2
meas tran tupf10 when v(up)=$&half fall=2
meas tran ileak10 avg i(vvctrl) from=3.5n to=4.2n
meas tran qcp10 integ i(vvctrl) from=4.25n to=4.75n
let up_width_10ps_ps = (tupf10 - tupr10)*1e12
let pump_charge_10ps_fc = (qcp10 - ileak10*0.5e-9)*1e15
echo "up_width_10ps_ps = $&up_width_10ps_ps"
echo "pump_charge_10ps_fc = $&pump_charge_10ps_fc"

* FEEDBACK LEADS BY 10 PS
alterparam lead=-10p
reset
tran 1p 4.8n 0 1p
let half = 0.5*v(vddpfd)[0]
meas tran tdnr10 when v(dn)=$&half rise=2
meas tran tdnf10 when v(dn)=$&half fall=2
meas tran ileakm10 avg i(vvctrl) from=3.5n to=4.2n
meas tran qcpm10 integ i(vvctrl) from=4.25n to=4.75n
let dn_width_10ps_ps = (tdnf10 - tdnr10)*1e12
let pump_charge_m10ps_fc = (qcpm10 - ileakm10*0.5e-9)*1e15
echo "dn_width_10ps_ps = $&dn_width_10ps_ps"
echo "pump_charge_m10ps_fc = $&pump_charge_m10ps_fc"

* HOLD
* The reference leads by 500 ps, so an unheld cycle gives a wide up pulse before and after the hold.
* Only levels are checked here, so a 5 ps step is enough and much faster at ff.
alterparam lead=500p
alterparam hold0_on=1
alterparam hold1_on=1
reset
tran 5p 21.2n 0 5p
let half = 0.5*v(vddpfd)[0]
meas tran upmax max v(up) from=3.5n to=19.3n
meas tran dnmax max v(dn) from=3.5n to=19.3n
meas tran upbmin min v(upb) from=3.5n to=19.3n
meas tran dnbmin min v(dnb) from=3.5n to=19.3n
meas tran upbefore max v(up) from=0.3n to=2.3n
meas tran upafter max v(up) from=20.3n to=21.2n
meas tran qheld integ i(vvctrl) from=4n to=19n
let pump_charge_held_fc = qheld*1e15
echo "pump_charge_held_fc = $&pump_charge_held_fc"
let hold_ok = 0
if upmax < 0.1*half & dnmax < 0.1*half & upbmin > 1.9*half & dnbmin > 1.9*half & upbefore > 1.8*half & upafter > 1.8*half & abs(qheld) < 0.1e-15
  let hold_ok = 1
end
echo "hold_ok = $&hold_ok"
echo deck_finished
.endc
.end
