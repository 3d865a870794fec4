* behavioural oscillator and divider around the transistor PFD, pump, filter and bias
.include "$ROOT/benches/behavioural.sp"

* SUPPLY, REFERENCE AND CONTROLS
Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} 3.955n 20p 20p 1.98n 4n)
Cpad_ref ref_in 0 5f
Rref ref_src ref_in 200
Ven en 0 {vdd}
Vh1 h1 0 0
Cpad_h0 h0 0 5f
Vh0 h0s 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
Rh0 h0s h0 1k
Vds1 ds1 0 {vdd}
Vds0 ds0 0 0

* TRANSISTOR PUMP PATH
Xref ref_in ref vdd 0 ref_buf
Xpfd ref fb h1 h0 up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb ds1 ds0 icp vctrl vdd 0 charge_pump
Xlf vctrl h1 h0 v_lo v_mid v_hi vdd 0 loop_filter
Xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen
Ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1

* OSCILLATOR AND DIVIDER, BEHAVIOURAL, FITTED TO BAND 8 AT TT
Xosc vctrl ci cib cq cqb fb vdd 0 vco_model f0=4.0e9 v0=0.3316 kvco=1.70e9 n=16 phase0=0.0
Cfb fb 0 1f
.ic v(xlf.zero)=0.3316

* MEASUREMENT LEVEL
Rhalf1 vdd half 1meg
Rhalf2 half 0 1meg

.options method=trap klu rshunt=1e9
.tran 0.5p 600n 0 3p
.meas tran t_ref when v(ref)=v(half) rise=1 td=590n
.meas tran t_fb when v(fb)=v(half) rise=1 td=590n
.meas tran t_ref_early when v(ref)=v(half) rise=1 td=526n
.meas tran t_fb_early when v(fb)=v(half) rise=1 td=526n
.meas tran phase_end_ps param='(t_fb - t_ref)*1e12'
.meas tran phase_change_ps param='(t_fb - t_ref - t_fb_early + t_ref_early)*1e12'
.meas tran vctrl_end_v avg v(vctrl) from=560n to=600n
.end
