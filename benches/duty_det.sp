duty_det testbench: two detectors on 4 GHz clocks of 49% and 51% duty, chopped strobes

.include $ROOT/circuits/duty_det.sp

* SUPPLIES
* The 51% detector has a supply of its own for its power.
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* CLOCKS
* 20 ps edges behind 100 Ohm, about a clock buffer's output. High time is counted between the
* midpoints of the edges, and each complement rises where its clock falls. Both start low, so
* both averages rise from 0 V together and their difference shows no false start.
.param per=250p edge=20p
Vc49 sc49 0 pulse(0 {vdd} 0 {edge} {edge} {0.49*per-edge} {per})
Vb49 sb49 0 pulse(0 {vdd} {0.49*per} {edge} {edge} {0.51*per-edge} {per})
Vc51 sc51 0 pulse(0 {vdd} 0 {edge} {edge} {0.51*per-edge} {per})
Vb51 sb51 0 pulse(0 {vdd} {0.51*per} {edge} {edge} {0.49*per-edge} {per})
Rc49 sc49 clk49 100
Rb49 sb49 clkb49 100
Rc51 sc51 clk51 100
Rb51 sb51 clkb51 100

* STROBE AND CHOP
* duty_strobe at 62.5 MHz through 1 kOhm and two inverters. chop toggles at each falling strobe
* edge, so the strobes from 272 ns on read chop 0, 1, 0, 1.
.param tstrobe=16n first=260n
Vst sst 0 pulse(0 {vdd} {first-40p} 20p 20p {tstrobe/2-20p} {tstrobe})
Rst sst st_in 1k
Npst1 st_mid st_in vdd vdd pmos_lvt l=20n nfin=1
Nnst1 st_mid st_in 0 0 nmos_lvt l=20n nfin=1
Npst2 strobe st_mid vdd vdd pmos_lvt l=20n nfin=4
Nnst2 strobe st_mid 0 0 nmos_lvt l=20n nfin=4
Vch sch 0 pulse(0 {vdd} {first+tstrobe/2} 20p 20p {tstrobe-20p} {2*tstrobe})
Rch sch chop 1k
Vz zero 0 0

* DETECTORS, TRIM AT CODE 8, AND THE LOGIC INPUTS THEY DRIVE
Xd49 clk49 clkb49 strobe chop zero vdd 0 0 0 hi49 vdd 0 duty_det
Xd51 clk51 clkb51 strobe chop zero vdd 0 0 0 hi51 vdet 0 duty_det
Nph49 hib49 hi49 vdd vdd pmos_lvt l=20n nfin=1
Nnh49 hib49 hi49 0 0 nmos_lvt l=20n nfin=1
Nph51 hib51 hi51 vdd vdd pmos_lvt l=20n nfin=1
Nnh51 hib51 hi51 0 0 nmos_lvt l=20n nfin=1

.ic v(xd49.xcmp.s)=0 v(xd49.xcmp.sb)={vdd} v(xd51.xcmp.s)=0 v(xd51.xcmp.sb)={vdd}
.options method=gear klu rshunt=1e9 chgtol=1e-17 trtol=1

.control
set num_threads=1
* The comparators' latches regenerate from microvolts, so the step stays at 100 ps or less.
tran 1p 340n 0 100p
rusage all
let failed = 0

* SETTLING
* The first-pole nodes start at 0 V. The time constant is the time to 63.2% of the final mean.
let half = v(vdd)[0]/2
foreach det 49 51
  let final = 0
  meas tran final avg v(xd{$det}.xavg.a1) from=220n to=255n
  let target = final*0.632
  let tau = -1
  meas tran tau when v(xd{$det}.xavg.a1)=$&target rise=1
  if tau <= 0
    echo "error: no settling of xd$det"
    let failed = failed + 1
  end
  let tau_ns = tau*1e9
  echo "tau_{$det}_ns = $&tau_ns"
end

* AVERAGES AND RIPPLE
* Mean difference over 220 to 255 ns (chop 0, before the first strobe), and the peak-to-peak of
* the difference over four clock periods before the first strobe. The two inputs ripple in
* opposite phase, so the difference carries twice the ripple of each, and both inputs still
* settling drop out of it.
foreach det 49 51
  let da = 0
  let inputs = v(xd{$det}.avg_p)-v(xd{$det}.avg_n)
  meas tran da avg inputs from=220n to=255n
  let diff_mv = da*1e3
  echo "average_difference_{$det}_mv = $&diff_mv"
  let rp = 0
  meas tran rp pp inputs from=258n to=259n
  let ripple_uv = rp*1e6
  echo "ripple_{$det}_uv = $&ripple_uv"
end

* CHOPPING
* The comparator's input difference 0.1 ns before each strobe: chop swaps its sign, and the charge
* moved at each swap takes some of its size until the averages recover.
foreach det 49 51
  foreach k 0 1 2 3
    let at = 259.9n + $k*16n
    let dp = 0
    let dn = 0
    meas tran dp find v(xd{$det}.avg_p) at=$&at
    meas tran dn find v(xd{$det}.avg_n) at=$&at
    let input_mv = (dp - dn)*1e3
    echo "input_{$det}_strobe{$k}_mv = $&input_mv"
  end
end

* DECISIONS
* hi 6 ns after each of the strobes at 260, 276, 292 and 308 ns (chop 0, 1, 0, 1).
foreach det 49 51
  foreach k 0 1 2 3
    let at = 266n + $k*16n
    let h = -1
    meas tran h find v(hi{$det}) at=$&at
    if h > 0.2*v(vdd)[0] and h < 0.8*v(vdd)[0]
      echo "error: xd$det undecided at strobe $k"
      let failed = failed + 1
    end
    let d = 0
    if h > half
      let d = 1
    end
    echo "decision_{$det}_strobe{$k} = $&d"
  end
end

* POWER
let e = 1
meas tran e avg i(vdet) from=260n to=324n
if e > 0
  echo "error: power measurement failed"
  let failed = failed + 1
end
let detector_power_uw = -1e6*e*v(vdd)[0]
echo "detector_power_uw = $&detector_power_uw"

echo "failed_checks = $&failed"
echo deck_finished
.endc
.end
