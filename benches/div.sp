Feedback divider testbench: tspc_div2 and div678 at 4 GHz in three modes, and a prescaler sweep

.param fin=4g sel1_on=1 sel0_on=0
.options klu

* SUPPLIES
* Each block has its own supply for the power figures.
Vpre vpre 0 {vdd}
Vcnt vcnt 0 {vdd}
Vrest vdd 0 {vdd}
Vsel1 sel1 0 {vdd*sel1_on}
Vsel0 sel0 0 {vdd*sel0_on}

* CLOCK DRIVER
* A 2-fin inverter behind 15 ps edges stands in for div_buf.
Vclk clk 0 PULSE(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Npdrive in clk vdd vdd pmos_lvt l=20n nfin=2
Nndrive in clk 0 0 nmos_lvt l=20n nfin=2

* DIVIDER
Xpre in half vpre 0 tspc_div2
Xcnt half sel1 sel0 fb vcnt 0 div678
Chalf half 0 {cwire}

* PFD LOAD
Xpfd 0 vdd fb vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_L

* POWER-UP STATE
* The counter starts in state 1010, which lies on the closed loops that divide by 6 and
* by 8 would keep without the lockup breaker. The other nodes were drawn with seed 1.
.ic v(xpre.n1)=0 v(xpre.n2)=0 v(xpre.q3)={vdd} v(half)=0 v(xcnt.q0)={vdd}
+ v(xcnt.q1)=0 v(xcnt.q2b)=0 v(xcnt.q2)={vdd} v(xcnt.q3)=0 v(fb)=0
+ v(xcnt.xflop0.s)=0 v(xcnt.xflop0.m)={vdd} v(xcnt.xflop0.mb)=0 v(xcnt.xflop1.s)={vdd} v(xcnt.xflop1.m)={vdd}
+ v(xcnt.xflop1.mb)=0 v(xcnt.xflop2.s)={vdd} v(xcnt.xflop2.m)={vdd} v(xcnt.xflop2.mb)=0 v(xcnt.xflop3.s)={vdd}
+ v(xcnt.xflop3.m)={vdd} v(xcnt.xflop3.mb)=0 v(xcnt.xflopfb.s)={vdd} v(xcnt.xflopfb.m)=0 v(xcnt.xflopfb.mb)={vdd}

.control
set num_threads=1
save v(in) v(half) v(fb) v(vdd) i(Vpre) i(Vcnt)

* TIME STEP
* Every run holds its step to 1 ps or less. With 2 ps or more the timestep collapsed at an
* input edge in some runs (divide by 14 at ff, the 1 GHz sweep point at tt).

* DIVIDE RATIOS
* Each run starts from the same power-up state. The first two fb rises are left for the
* start-up, then three feedback periods are judged one by one, and the one farthest from
* nominal is kept. Results are kept in shell variables because every tran opens a new plot.
* The fourth run clocks the counter at 4 GHz, above the top band at ff.
foreach run 1 2 3 4
  set f_run = 4e9
  if $run eq 1
    set ratio = 16
    alterparam sel1_on=1
    alterparam sel0_on=0
  end
  if $run eq 2
    set ratio = 12
    alterparam sel1_on=0
    alterparam sel0_on=0
  end
  if $run eq 3
    set ratio = 14
    alterparam sel1_on=0
    alterparam sel0_on=1
  end
  if $run eq 4
    set ratio = 14
    set f_run = 8e9
    alterparam sel1_on=0
    alterparam sel0_on=1
  end
  alterparam fin=$f_run
  reset
  let t_stop = (6 * $ratio + 12) / $f_run
  tran 1p $&t_stop uic
  let tin = 1 / $f_run
  let vmid = v(vdd)[0] / 2
  let fb_rise = vector(4)
  let k = 0
  while k < 4
    let when_rise = -1
    let edge_number = k + 3
    meas tran when_rise when v(fb)=$&vmid rise=$&edge_number
    let fb_rise[k] = when_rise
    let k = k + 1
  end
  let worst = $ratio
  let k = 1
  while k < 4
    let period = (fb_rise[k] - fb_rise[k - 1]) / tin
    if fb_rise[k - 1] le 0
      let period = 0
    end
    if abs(period - $ratio) gt abs(worst - $ratio)
      let worst = period
    end
    let k = k + 1
  end
  if $run eq 4
    set ratio_14_8ghz = "$&worst"
  else
    set ratio_$ratio = "$&worst"
  end

  * DELAY AND POWER
  * Taken in the divide-by-16 run. The causal edges are found backwards from an fb rise:
  * the half-rate edge within one half-rate period before it, then the input edge within
  * one input period before that.
  if $run eq 1
    let t_look = fb_rise[2] - 2 * tin
    let half_edge = -1
    meas tran half_edge when v(half)=$&vmid rise=1 td=$&t_look
    let t_look = half_edge - tin
    let in_edge = -1
    meas tran in_edge when v(in)=$&vmid rise=1 td=$&t_look
    let delay_ps = (fb_rise[2] - in_edge) * 1e12
    if (half_edge le 0) or (in_edge le 0) or (fb_rise[2] le 0)
      let delay_ps = 0
    end
    let t_from = fb_rise[0]
    let t_to = fb_rise[3]
    meas tran i_pre avg i(Vpre) from=$&t_from to=$&t_to
    meas tran i_cnt avg i(Vcnt) from=$&t_from to=$&t_to
    let tspc_div2_power_uw = -i_pre * v(vdd)[0] * 1e6
    let div678_power_uw = -i_cnt * v(vdd)[0] * 1e6
    set delay_ps = "$&delay_ps"
    set tspc_div2_power_uw = "$&tspc_div2_power_uw"
    set div678_power_uw = "$&div678_power_uw"
  end
end

* PRESCALER SWEEP
* A point passes when exactly 8 full-swing rises of half fall in a window of 16 input
* periods after 8 periods of start-up. Rises are counted on the waveform, so no measure
* can fail and leave a stale value behind. The counter stays on as the real load even
* where it can no longer count. fmax_ghz is the last point of an unbroken run of passes
* from 2 GHz.
set fmax_ghz = 0
set broken = 0
foreach f_sweep 2e9 4e9 6e9 7e9 8e9 8.5e9 9e9 10e9 12e9 16e9 20e9
  alterparam fin=$f_sweep
  reset
  let t_stop = 24.5 / $f_sweep
  let t_step = 0.01 / $f_sweep
  if t_step gt 1e-12
    let t_step = 1e-12
  end
  tran $&t_step $&t_stop uic
  let vmid = v(vdd)[0] / 2
  let t_from = 8 / $f_sweep
  let t_to = 24 / $f_sweep
  let high = v(half) gt vmid
  let count = length(high)
  let inside = (time gt t_from) and (time le t_to)
  let rising = high[1,count-1] and not high[0,count-2] and inside[1,count-1]
  let rises = mean(rising) * (count - 1)
  meas tran swing_max max v(half) from=$&t_from to=$&t_to
  meas tran swing_min min v(half) from=$&t_from to=$&t_to
  let pass = (abs(rises - 8) lt 0.5) and (swing_max gt 1.6 * vmid) and (swing_min lt 0.4 * vmid)
  echo "sweep at $f_sweep Hz: $&rises rises, pass $&pass"
  if pass and not $broken
    let fmax_ghz = $f_sweep / 1e9
    set fmax_ghz = "$&fmax_ghz"
  else
    set broken = 1
  end
end

* RESULTS
echo "ratio_16 = $ratio_16"
echo "ratio_12 = $ratio_12"
echo "ratio_14 = $ratio_14"
echo "ratio_14_8ghz = $ratio_14_8ghz"
echo "fmax_ghz = $fmax_ghz"
echo "delay_ps = $delay_ps"
echo "tspc_div2_power_uw = $tspc_div2_power_uw"
echo "div678_power_uw = $div678_power_uw"
rusage totcputime
.endc
.end
