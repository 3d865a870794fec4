* bias_gen testbench

* SOLVER
* At -40 C the kit's FinFETs conduct so little when off that a node between two off devices is left
* undetermined (the solver has put one at -58 kV) and the disabled operating point fails. 10 GOhm
* from every node to ground pins such nodes and draws under 0.1 nA a node.
.options rshunt=1e10

* SUPPLY AND ENABLE
Vdd vdd 0 dc {vdd} ac 1
Vdrain vdrain 0 {vdd/2}
Ven en_src 0 dc {vdd} pulse(0 {vdd} 20n 20p 20p 1 2)
Ren en_src enable 1k

* DEVICE UNDER TEST
X1 enable nbias ibias_cp vswing v_lo v_mid v_hi v_tune ibias_cmp vdd 0 bias_gen

* LOADS
* The pump's own diode, 40 unit tail mirrors, one replica amplifier input and a comparator diode.
* Vcpshift moves the pump output by +-50 mV to give the output resistance of the pump current.
* Load drains sit on their own supply so that power counts only bias_gen.
Vcpshift ibias_cp cpdiode 0
Ncp cpdiode cpdiode 0 0 nmos_lvt l=40n nfin=2
Ntails vdrain nbias 0 0 nmos_lvt l=40n nfin=80
Nreplica vdrain vswing 0 0 nmos_lvt l=40n nfin=20
Ncmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2

.control
set num_threads=1
save all @ncp[ids] @ncmp[ids] @r.x1.rref[i]

* OPERATING POINT
op
let vdd_nom = v(vdd)
let vdd_low = vdd_nom*0.95
let vdd_high = vdd_nom*1.05
let vdd_half = vdd_nom/2
let i_ref_ua = @r.x1.rref[i]*1e6
let i_cp_ua = @ncp[ids]*1e6
let i_cmp_ua = @ncmp[ids]*1e6
let nbias_v = v(nbias)
let vswing_v = v(vswing)
let vdd_minus_vswing_v = v(vdd) - v(vswing)
let v_lo_v = v(v_lo)
let v_mid_v = v(v_mid)
let v_tune_v = v(v_tune)
let v_hi_v = v(v_hi)
let v_lo_ratio = v(v_lo)/v(vdd)
let v_mid_ratio = v(v_mid)/v(vdd)
let v_hi_ratio = v(v_hi)/v(vdd)
let power_uw = -i(vdd)*v(vdd)*1e6
set vdd_nom = $&vdd_nom
set vdd_low = $&vdd_low
set vdd_high = $&vdd_high
set vdd_half = $&vdd_half
set i_ref_ua = $&i_ref_ua
set i_cp_ua = $&i_cp_ua
set i_cmp_ua = $&i_cmp_ua
set nbias_v = $&nbias_v
set vswing_v = $&vswing_v
set vdd_minus_vswing_v = $&vdd_minus_vswing_v
set v_lo_v = $&v_lo_v
set v_mid_v = $&v_mid_v
set v_tune_v = $&v_tune_v
set v_hi_v = $&v_hi_v
set v_lo_ratio = $&v_lo_ratio
set v_mid_ratio = $&v_mid_ratio
set v_hi_ratio = $&v_hi_ratio
set power_uw = $&power_uw
echo "i_ref_ua = $i_ref_ua"
echo "i_cp_ua = $i_cp_ua"
echo "i_cmp_ua = $i_cmp_ua"
echo "nbias_v = $nbias_v"
echo "vswing_v = $vswing_v"
echo "vdd_minus_vswing_v = $vdd_minus_vswing_v"
echo "v_lo_v = $v_lo_v"
echo "v_mid_v = $v_mid_v"
echo "v_tune_v = $v_tune_v"
echo "v_hi_v = $v_hi_v"
echo "v_lo_ratio = $v_lo_ratio"
echo "v_mid_ratio = $v_mid_ratio"
echo "v_hi_ratio = $v_hi_ratio"
echo "power_uw = $power_uw"

* SUPPLY AT -5 AND +5 PERCENT
alter vdd dc = $vdd_low
op
let i_ref_low_ua = @r.x1.rref[i]*1e6
let i_cp_low_ua = @ncp[ids]*1e6
let swing_low_v = v(vdd) - v(vswing)
set i_ref_low_ua = $&i_ref_low_ua
set i_cp_low_ua = $&i_cp_low_ua
set swing_low_v = $&swing_low_v
alter vdd dc = $vdd_high
op
let i_ref_high_ua = @r.x1.rref[i]*1e6
let i_cp_high_ua = @ncp[ids]*1e6
let swing_high_v = v(vdd) - v(vswing)
let i_ref_supply_pct = (i_ref_high_ua - $i_ref_low_ua)/$i_ref_ua*100
let i_cp_supply_pct = (i_cp_high_ua - $i_cp_low_ua)/$i_cp_ua*100
let swing_supply_pct = (swing_high_v - $swing_low_v)/$vdd_minus_vswing_v*100
set i_ref_high_ua = $&i_ref_high_ua
set i_cp_high_ua = $&i_cp_high_ua
set i_ref_supply_pct = $&i_ref_supply_pct
set i_cp_supply_pct = $&i_cp_supply_pct
set swing_supply_pct = $&swing_supply_pct
echo "i_ref_low_ua = $i_ref_low_ua"
echo "i_ref_high_ua = $i_ref_high_ua"
echo "i_cp_low_ua = $i_cp_low_ua"
echo "i_cp_high_ua = $i_cp_high_ua"
echo "i_ref_supply_pct = $i_ref_supply_pct"
echo "i_cp_supply_pct = $i_cp_supply_pct"
echo "swing_supply_pct = $swing_supply_pct"
alter vdd dc = $vdd_nom

* PUMP CURRENT AGAINST ITS OUTPUT VOLTAGE
alter vcpshift dc = -0.05
op
let i_cp_down_ua = @ncp[ids]*1e6
set i_cp_down_ua = $&i_cp_down_ua
alter vcpshift dc = 0.05
op
let i_cp_up_ua = @ncp[ids]*1e6
let i_cp_output_pct = ($i_cp_down_ua - i_cp_up_ua)/$i_cp_ua*100
set i_cp_up_ua = $&i_cp_up_ua
set i_cp_output_pct = $&i_cp_output_pct
echo "i_cp_output_pct = $i_cp_output_pct"
alter vcpshift dc = 0

* DISABLED
alter ven dc = 0
op
let power_off_uw = -i(vdd)*v(vdd)*1e6
let nbias_off_v = v(nbias)
let vswing_off_v = v(vswing)
let i_cp_off_ua = @ncp[ids]*1e6
set power_off_uw = $&power_off_uw
set nbias_off_v = $&nbias_off_v
set vswing_off_v = $&vswing_off_v
set i_cp_off_ua = $&i_cp_off_ua
echo "power_off_uw = $power_off_uw"
echo "nbias_off_v = $nbias_off_v"
echo "vswing_off_v = $vswing_off_v"
echo "i_cp_off_ua = $i_cp_off_ua"
alter ven dc = $vdd_nom

* NOISE FROM 10 kHz TO 100 MHz
* ngspice 45 refuses .noise under KLU, so the sparse solver is selected first. The spectra are left
* in the run folder for the jitter estimate. Points 20 and 40 of the sweep are 100 kHz and 1 MHz.
option sparse
noise v(nbias) vdd dec 20 10k 100meg
let noise_nbias_uv = onoise_total*1e6
set noise_nbias_uv = $&noise_nbias_uv
echo "noise_nbias_uv = $noise_nbias_uv"
setplot previous
let noise_nbias_100k_nv = onoise_spectrum[20]*1e9
let noise_nbias_1meg_nv = onoise_spectrum[40]*1e9
echo "noise_nbias_100k_nv = $&noise_nbias_100k_nv"
echo "noise_nbias_1meg_nv = $&noise_nbias_1meg_nv"
wrdata noise_nbias.txt onoise_spectrum
noise v(vswing) vdd dec 20 10k 100meg
let noise_vswing_uv = onoise_total*1e6
set noise_vswing_uv = $&noise_vswing_uv
echo "noise_vswing_uv = $noise_vswing_uv"
setplot previous
let noise_vswing_100k_nv = onoise_spectrum[20]*1e9
let noise_vswing_1meg_nv = onoise_spectrum[40]*1e9
echo "noise_vswing_100k_nv = $&noise_vswing_100k_nv"
echo "noise_vswing_1meg_nv = $&noise_vswing_1meg_nv"
wrdata noise_vswing.txt onoise_spectrum
noise v(v_tune) vdd dec 20 10k 100meg
let noise_v_tune_uv = onoise_total*1e6
set noise_v_tune_uv = $&noise_v_tune_uv
echo "noise_v_tune_uv = $noise_v_tune_uv"
setplot previous
wrdata noise_v_tune.txt onoise_spectrum
noise v(v_mid) vdd dec 20 10k 100meg
let noise_v_mid_uv = onoise_total*1e6
set noise_v_mid_uv = $&noise_v_mid_uv
echo "noise_v_mid_uv = $noise_v_mid_uv"
setplot previous

* START-UP FROM ENABLE
* The step is held to 0.2 ns: longer steps stop the run on a time step too small at -40 C.
tran 10p 14u 0 0.2n
let icp_final = $i_cp_ua*1e-6
let icp_error = abs(@ncp[ids] - icp_final) - 0.05*icp_final
let nbias_error = abs(v(nbias) - $nbias_v) - 0.01*$nbias_v
let last = length(icp_error) - 1
let i_cp_end_ua = @ncp[ids][last]*1e6
echo "i_cp_end_ua = $&i_cp_end_ua"
meas tran t_enable when v(enable)=$vdd_half rise=1
meas tran t_settled when icp_error=0 fall=last
meas tran icp_peak max @ncp[ids]
let i_cp_overshoot_pct = (icp_peak/icp_final - 1)*100
echo "i_cp_overshoot_pct = $&i_cp_overshoot_pct"
if icp_error[last] < 0
  let startup_ns = (t_settled - t_enable)*1e9
  echo "startup_ns = $&startup_ns"
else
  echo "start-up failed: i_cp is not within 5% of its operating point at the end of the run"
end
* Parked while disabled, nbias can stay within 1% through the whole start-up.
let nbias_worst = vecmax(nbias_error)
if nbias_error[last] < 0
  if nbias_worst < 0
    let nbias_settle_us = 0
  else
    meas tran t_nbias when nbias_error=0 fall=last
    let nbias_settle_us = (t_nbias - t_enable)*1e6
  end
  echo "nbias_settle_us = $&nbias_settle_us"
else
  echo "start-up failed: nbias is not within 1% of its operating point at the end of the run"
end
.endc
.end
