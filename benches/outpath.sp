outpath testbench: dse, clk_buf and div_buf from ring-like differential inputs

* SUPPLIES
* The measured chain at 4 GHz has its own supply per block, everything else shares vdd.
Vdd vdd 0 {vdd}
Vdse vdse 0 {vdd}
Vcb vcb 0 {vdd}
Vdb vdb 0 {vdd}

* RING-LIKE INPUTS
* Trapezoids between vdd - 0.25 V and vdd, edges 30% of the period, behind 1 kOhm.
.param per4=250p per6={1/6.2g}
Vp4 sp4 0 pulse({vdd-0.25} {vdd} 0 {0.3*per4} {0.3*per4} {0.2*per4} {per4})
Vn4 sn4 0 pulse({vdd} {vdd-0.25} 0 {0.3*per4} {0.3*per4} {0.2*per4} {per4})
Vp6 sp6 0 pulse({vdd-0.25} {vdd} 0 {0.3*per6} {0.3*per6} {0.2*per6} {per6})
Vn6 sn6 0 pulse({vdd} {vdd-0.25} 0 {0.3*per6} {0.3*per6} {0.2*per6} {per6})

* MEASURED CHAIN AT 4 GHZ, TRIM 1000
Rp4 sp4 ip4 1k
Rn4 sn4 in4 1k
Xdse4 ip4 in4 dse4 vdd 0 0 0 vdse vdse 0 dse
Xcb4 dse4 clkbuf4 clkbufb4 vcb 0 clk_buf
Xdb4 dse4 divbuf4 vdb 0 div_buf
Xdiv4 divbuf4 q4 vdd 0 tspc_div2
Cco4 clkbuf4 0 10f
Ccob4 clkbufb4 0 10f
Npq4 qb4 q4 vdd vdd pmos_lvt l=20n nfin=1  $ divider's next stage
Nnq4 qb4 q4 0 0 nmos_lvt l=20n nfin=1     $ divider's next stage

* CHAIN AT 6.2 GHZ, TRIM 1000
Rp6 sp6 ip6 1k
Rn6 sn6 in6 1k
Xdse6 ip6 in6 dse6 vdd 0 0 0 vdd vdd 0 dse
Xcb6 dse6 clkbuf6 clkbufb6 vdd 0 clk_buf
Xdb6 dse6 divbuf6 vdd 0 div_buf
Xdiv6 divbuf6 q6 vdd 0 tspc_div2
Cco6 clkbuf6 0 10f
Ccob6 clkbufb6 0 10f
Npq6 qb6 q6 vdd vdd pmos_lvt l=20n nfin=1  $ divider's next stage
Nnq6 qb6 q6 0 0 nmos_lvt l=20n nfin=1     $ divider's next stage

* TRIM CODES AT 4 GHZ
* Codes 0000, 0111, 1001 and 1111, each with the buffers as load and the divider's
* clock input stood in by an 8-fin inverter.
.subckt trim_load in vdd vss
Xcb in co cob vdd vss clk_buf
Xdb in do vdd vss div_buf
Cco co vss 10f
Ccob cob vss 10f
Npg gb do vdd vdd pmos_lvt l=20n nfin=4  $ gate load of the divider's clock input
Nng gb do vss vss nmos_lvt l=20n nfin=4  $ gate load of the divider's clock input
.ends
Rp4c0 sp4 ip4c0 1k
Rn4c0 sn4 in4c0 1k
Xdsec0 ip4c0 in4c0 trim0 0 0 0 0 vdd vdd 0 dse
Xldc0 trim0 vdd 0 trim_load
Rp4c7 sp4 ip4c7 1k
Rn4c7 sn4 in4c7 1k
Xdsec7 ip4c7 in4c7 trim7 0 vdd vdd vdd vdd vdd 0 dse
Xldc7 trim7 vdd 0 trim_load
Rp4c9 sp4 ip4c9 1k
Rn4c9 sn4 in4c9 1k
Xdsec9 ip4c9 in4c9 trim9 vdd 0 0 vdd vdd vdd 0 dse
Xldc9 trim9 vdd 0 trim_load
Rp4c15 sp4 ip4c15 1k
Rn4c15 sn4 in4c15 1k
Xdsec15 ip4c15 in4c15 trim15 vdd vdd vdd vdd vdd vdd 0 dse
Xldc15 trim15 vdd 0 trim_load

.control
set num_threads=1
option method=trap
* The operating point of eight latched chains at their metastable points does not converge,
* so the run starts from zero. The trim acts through the first stage's bias, which settles from
* zero within 0.02% of duty by 4 ns, so every figure is measured after 4 ns.
tran 0.5p 5.5n uic
let failed = 0

* DUTY
* High time over period at half supply, mean of two cycles after 4 ns.
let half = v(vdd)[0]/2
foreach node dse4 clkbuf4 clkbufb4 divbuf4 dse6 clkbuf6 clkbufb6 trim0 trim7 trim9 trim15
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let f1 = -1
  let f2 = -1
  meas tran r1 when v($node)=$&half rise=1 td=4n
  meas tran r2 when v($node)=$&half rise=2 td=4n
  meas tran r3 when v($node)=$&half rise=3 td=4n
  meas tran f1 when v($node)=$&half fall=1 td=$&r1
  meas tran f2 when v($node)=$&half fall=1 td=$&r2
  if r1 < 0 or r2 < 0 or r3 < 0 or f1 < r1 or f2 < r2
    echo "error: duty measurement failed at $node"
    let failed = failed + 1
  end
  let d_{$node} = 100*(f1 - r1 + f2 - r2)/(r3 - r1)
  let value = d_{$node}
  echo "duty_{$node}_pct = $&value"
end

* TRIM
let trim_step_pct = (d_trim9 - d_trim7)/2
let trim_range_low_pct = d_trim0
let trim_range_high_pct = d_trim15
echo "trim_step_pct = $&trim_step_pct"
echo "trim_range_low_pct = $&trim_range_low_pct"
echo "trim_range_high_pct = $&trim_range_high_pct"

* DELAY AND ALIGNMENT
* Differential input crossing to the rising clk_buf output.
let vd4 = v(ip4) - v(in4)
let c1 = -1
let c2 = -1
let c3 = -1
meas tran c1 when vd4=0 rise=1 td=4n
meas tran c2 when v(clkbuf4)=$&half rise=1 td=$&c1
meas tran c3 when v(clkbufb4)=$&half fall=1 td=$&c1
if c1 < 0 or c2 < c1 or c3 < c1
  echo "error: delay measurement failed"
  let failed = failed + 1
end
let delay_ps = 1e12*(c2 - c1)
let skew_ps = 1e12*(c3 - c2)
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"

* POWER
* Four cycles of the 4 GHz chain.
let e1 = 1
let e2 = 1
let e3 = 1
meas tran e1 avg i(vdse) from=4n to=5n
meas tran e2 avg i(vcb) from=4n to=5n
meas tran e3 avg i(vdb) from=4n to=5n
if e1 > 0 or e2 > 0 or e3 > 0
  echo "error: power measurement failed"
  let failed = failed + 1
end
let dse_power_uw = -1e6*e1*v(vdd)[0]
let clkbuf_power_uw = -1e6*e2*v(vdd)[0]
let divbuf_power_uw = -1e6*e3*v(vdd)[0]
echo "dse_power_uw = $&dse_power_uw"
echo "clkbuf_power_uw = $&clkbuf_power_uw"
echo "divbuf_power_uw = $&divbuf_power_uw"

* LARGE-SIGNAL INPUT CAPACITANCE
* Charge through each 1 kOhm source resistor over one rising and one falling input edge
* (3.99 to 4.12 ns and 4.12 to 4.245 ns), over the swing of the pin.
let ipos = (v(sp4) - v(ip4))/1k
let ineg = (v(sn4) - v(in4))/1k
foreach pin pos neg
  let q1 = 0
  let q2 = 0
  meas tran q1 integ i$pin from=3.99n to=4.12n
  meas tran q2 integ i$pin from=4.12n to=4.245n
  if q1 = 0 or q2 = 0
    echo "error: charge measurement failed at $pin"
    let failed = failed + 1
  end
  let qcap_{$pin} = (abs(q1) + abs(q2))/2
end
let vp1 = 0
let vp2 = 0
let vp3 = 0
meas tran vp1 find v(ip4) at=3.99n
meas tran vp2 find v(ip4) at=4.12n
meas tran vp3 find v(ip4) at=4.245n
let swing = (abs(vp2 - vp1) + abs(vp3 - vp2))/2
if swing < 0.2
  echo "error: input swing too small for the charge measurement"
  let failed = failed + 1
end
let input_cap_af = 1e18*qcap_pos/swing
let input_cap_inn_af = 1e18*qcap_neg/swing
echo "input_cap_af = $&input_cap_af"
echo "input_cap_inn_af = $&input_cap_inn_af"

echo "failed_checks = $&failed"
echo deck_finished
.endc
.end
