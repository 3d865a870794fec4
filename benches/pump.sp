* charge pump and loop filter: control window, reset-pulse charge, hold and leakage

* SOLVER
* At -40 C the operating point of this many instances goes to NaN in the kit's models unless every
* node has a shunt to ground. 10 GOhm is enough, and the leakage figure is taken without it.
.options rshunt=1e10

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpt vddt 0 {vdd}
Vnom nom 0 {80/rscale}
Vcscale cs 0 {cscale}
Vhi logic1 0 {vdd}
Vlo logic0 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 0
Vhalf half 0 {vdd/2}

* STATIC CONTROLS
Ron logic1 on 1k
Roff logic0 off 1k
Rs1 sel1 s1 1k
Rs0 sel0 s0 1k
Rt1 logic1 t1 1k
Rt0 logic0 t0 1k

* DC PUMPS
* Each pump takes its own bench reference current in place of bias_gen.
Iup vdd ibup {10u/rscale}
Idn vdd ibdn {10u/rscale}
Ioff vdd iboff {10u/rscale}
Xup on off off on s1 s0 ibup cup vdd 0 charge_pump
Xdn off on on off s1 s0 ibdn cdn vdd 0 charge_pump
Xoff off on off on t1 t0 iboff coff vdd 0 charge_pump
Xfoff coff off off vlo vmid vhi vdd 0 loop_filter
Vsweep sweep 0 {vdd/2}
Vmup sweep cup 0
Vmdn sweep cdn 0
Vmoff sweep coff 0

* HOLD LEVELS
Rd1 vdd vhi {640*rscale}
Rd2 vhi vmid {360*rscale}
Rd3 vmid vlo {360*rscale}
Rd4 vlo 0 {640*rscale}

* RESET PULSE
* Up and down rise together and overlap for 40 ps (at half swing) every 4 ns, as in lock with no
* phase error. Ten cycles only, so the rest of the hold run takes long steps.
Iboth vdd ibboth {10u/rscale}
Vupt upd 0 PWL(0p 0 1000p 0 1015p {vdd} 1040p {vdd} 1055p 0 5000p 0 5015p {vdd} 5040p {vdd} 5055p 0
+ 9000p 0 9015p {vdd} 9040p {vdd} 9055p 0 13000p 0 13015p {vdd} 13040p {vdd} 13055p 0
+ 17000p 0 17015p {vdd} 17040p {vdd} 17055p 0 21000p 0 21015p {vdd} 21040p {vdd} 21055p 0
+ 25000p 0 25015p {vdd} 25040p {vdd} 25055p 0 29000p 0 29015p {vdd} 29040p {vdd} 29055p 0
+ 33000p 0 33015p {vdd} 33040p {vdd} 33055p 0 37000p 0 37015p {vdd} 37040p {vdd} 37055p 0)
Vupbt upbd 0 PWL(0p {vdd} 1000p {vdd} 1015p 0 1040p 0 1055p {vdd} 5000p {vdd} 5015p 0 5040p 0 5055p {vdd}
+ 9000p {vdd} 9015p 0 9040p 0 9055p {vdd} 13000p {vdd} 13015p 0 13040p 0 13055p {vdd}
+ 17000p {vdd} 17015p 0 17040p 0 17055p {vdd} 21000p {vdd} 21015p 0 21040p 0 21055p {vdd}
+ 25000p {vdd} 25015p 0 25040p 0 25055p {vdd} 29000p {vdd} 29015p 0 29040p 0 29055p {vdd}
+ 33000p {vdd} 33015p 0 33040p 0 33055p {vdd} 37000p {vdd} 37015p 0 37040p 0 37055p {vdd})
Rupt upd upt 1k
Rupbt upbd upbt 1k
Rdnt upd dnt 1k
Rdnbt upbd dnbt 1k
Xboth upt upbt dnt dnbt t1 t0 ibboth pboth vddt 0 charge_pump
Vmboth pboth fboth 0
Xfboth fboth off off vlo vmid vhi vdd 0 loop_filter
.ic v(fboth)={vdd/2} v(xfboth.zero)={vdd/2}
* The filters of the transient pumps have no DC path while the pump is off and the hold is open,
* so a keeper to vdd/2 holds them through the DC analyses. It is opened before the transient.
Rkboth fboth half 1k
Rklead flead half 1k
Rkhold fhold half 1k

* PHASE STEP
* Up leads by 100 ps, so the net charge must be 100 ps of pump current.
Ilead vdd iblead {10u/rscale}
Vupl upld 0 PWL(0p 0 900p 0 915p {vdd} 1040p {vdd} 1055p 0 4900p 0 4915p {vdd} 5040p {vdd} 5055p 0 8900p 0
+ 8915p {vdd} 9040p {vdd} 9055p 0 12900p 0 12915p {vdd} 13040p {vdd} 13055p 0 16900p 0
+ 16915p {vdd} 17040p {vdd} 17055p 0 20900p 0 20915p {vdd} 21040p {vdd} 21055p 0 24900p 0
+ 24915p {vdd} 25040p {vdd} 25055p 0 28900p 0 28915p {vdd} 29040p {vdd} 29055p 0 32900p 0
+ 32915p {vdd} 33040p {vdd} 33055p 0 36900p 0 36915p {vdd} 37040p {vdd} 37055p 0)
Vupbl upbld 0 PWL(0p {vdd} 900p {vdd} 915p 0 1040p 0 1055p {vdd} 4900p {vdd} 4915p 0 5040p 0 5055p {vdd}
+ 8900p {vdd} 8915p 0 9040p 0 9055p {vdd} 12900p {vdd} 12915p 0 13040p 0 13055p {vdd}
+ 16900p {vdd} 16915p 0 17040p 0 17055p {vdd} 20900p {vdd} 20915p 0 21040p 0 21055p {vdd}
+ 24900p {vdd} 24915p 0 25040p 0 25055p {vdd} 28900p {vdd} 28915p 0 29040p 0 29055p {vdd}
+ 32900p {vdd} 32915p 0 33040p 0 33055p {vdd} 36900p {vdd} 36915p 0 37040p 0 37055p {vdd})
Rupl upld upl 1k
Rupbl upbld upbl 1k
Rdnl upd dnl 1k
Rdnbl upbd dnbl 1k
Xlead upl upbl dnl dnbl t1 t0 iblead plead vdd 0 charge_pump
Vmlead plead flead 0
Xflead flead off off vlo vmid vhi vdd 0 loop_filter
.ic v(flead)={vdd/2} v(xflead.zero)={vdd/2}

* HOLD
* The pump is off, as the held PFD keeps it, and the hold selects v_mid at 10 ns from a low start.
Ihold vdd ibhold {10u/rscale}
Xhold off on off on t1 t0 ibhold fhold vdd 0 charge_pump
Vhd hd 0 PULSE(0 {vdd} 10n 15p 15p 1 2)
Rhd hd h0 1k
Xfhold fhold off h0 vlo vmid vhi vdd 0 loop_filter
.ic v(fhold)={0.2*vdd} v(xfhold.zero)={0.2*vdd}

.control
set num_threads=1

* PUMP CURRENT AT VDD/2
op
let middle = v(vdd)/2
let full = v(vdd)
set middle = $&middle
set full = $&full
let icp_up_ua = -i(vmup)*1e6
let icp_dn_ua = i(vmdn)*1e6
let mismatch_pct = 100*(icp_up_ua - icp_dn_ua)/icp_dn_ua
print icp_up_ua icp_dn_ua mismatch_pct

* LEG SELECT
alter vsel1 0
op
let icp_up_60_ua = -i(vmup)*1e6
let icp_dn_60_ua = i(vmdn)*1e6
print icp_up_60_ua icp_dn_60_ua
alter vsel0 $full
op
let icp_up_70_ua = -i(vmup)*1e6
let icp_dn_70_ua = i(vmdn)*1e6
print icp_up_70_ua icp_dn_70_ua
alter vsel1 $full
alter vsel0 0

* WINDOW
* Each half is swept outward from the middle, and its edge is the last point that passes.
set window_low_v = failed
set window_high_v = failed
set leak_points = ( $middle )
foreach stop 0.02 0.72
  if $stop lt $middle
    dc vsweep $middle $stop -0.0025
  else
    dc vsweep $middle $stop 0.0025
  end
  let nominal = v(nom)[0]
  let vc = v(sweep)
  let up = -i(vmup)*1e6
  let dn = i(vmdn)*1e6
  let ok = (abs(up - dn) le 0.1*dn) and (abs(up - nominal) le 0.2*nominal) and (abs(dn - nominal) le 0.2*nominal)
  let n = length(vc)
  let k = 0
  while k lt n - 1
    if ok[k + 1] eq 0
      break
    end
    let k = k + 1
  end
  if ok[0] gt 0
    let edge = vc[k]
    if $stop lt $middle
      set window_low_v = $&edge
    else
      set window_high_v = $&edge
    end
    set leak_points = ( $leak_points $&edge )
  end
end
echo "window_low_v = $window_low_v"
echo "window_high_v = $window_high_v"

* LEAKAGE
* The shunt current is linear in its conductance, so two shunt values give the leakage without it.
set leak_na = 0
foreach point $leak_points
  alter vsweep $point
  option rshunt=1e10
  op
  let first = i(vmoff)
  set first = $&first
  option rshunt=5e9
  op
  let leak = abs(2*$first - i(vmoff))*1e9
  if leak gt $leak_na
    set leak_na = $&leak
  end
end
option rshunt=1e10
alter vsweep $middle
echo "leak_na = $leak_na"
let leak_drift_uv_us = $leak_na/(30.8*v(cs))
print leak_drift_uv_us

* TRANSIENT
alter rkboth = 1e15
alter rklead = 1e15
alter rkhold = 1e15
tran 1p 210n 0 20p
meas tran q_both integ i(vmboth) from=20n to=40n
meas tran q_lead integ i(vmlead) from=20n to=40n
meas tran i_pump avg i(vpt) from=20n to=40n
meas tran ripple_max max v(fboth) from=36n to=40n
meas tran ripple_min min v(fboth) from=36n to=40n
meas tran hold110 find v(fhold) at=110n
meas tran hold210 find v(fhold) at=210n
meas tran zero210 find v(xfhold.zero) at=210n
meas tran level210 find v(vmid) at=210n
let reset_charge_fc = q_both/5*1e15
let offset_ps = q_both/5/(v(nom)[0]*1e-6)*1e12
let lead_charge_fc = q_lead/5*1e15
let icp_lead_ua = q_lead/5/100e-12*1e6
let ripple_uv = (ripple_max - ripple_min)*1e6
let pump_power_uw = -i_pump*v(vddt)[0]*1e6
let hold_error_100ns_mv = (hold110 - level210)*1e3
let hold_error_mv = (hold210 - level210)*1e3
let hold_zero_error_mv = (zero210 - level210)*1e3
print reset_charge_fc offset_ps ripple_uv lead_charge_fc icp_lead_ua pump_power_uw
print hold_error_100ns_mv hold_error_mv hold_zero_error_mv
echo deck_finished
.endc
