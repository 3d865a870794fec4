* held vctrl with the reference running and the feedback far off frequency
Vdd vdd 0 {vdd}

* REFERENCE AND AN OFF-FREQUENCY FEEDBACK
Vref ref_src 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_src ref_in 200
Vfb fb_src 0 PULSE(0 {vdd} 1.3n 20p 20p 1.58n 3.2n)
Rfb fb_src fb 1k

* CONTROLS: hold at v_mid, N = 16
Ven en_src 0 {vdd}
Ren en_src en 1k
Vh1 h1_src 0 0
Rh1 h1_src h1 1k
Vh0 h0_src 0 {vdd}
Rh0 h0_src h0 1k
Vds1 ds1_src 0 {vdd}
Rds1 ds1_src ds1 1k
Vds0 ds0_src 0 0
Rds0 ds0_src ds0 1k

* PUMP PATH AND ITS LOADS
Xref ref_in ref vdd 0 ref_buf
Xpfd ref fb h1 h0 up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb ds1 ds0 icp vctrl vdd 0 charge_pump
Xlf vctrl h1 h0 v_lo v_mid v_hi vdd 0 loop_filter
Xbias en nbias icp vswing v_lo v_mid v_hi icmp vdd 0 bias_gen
Xtune vctrl v_mid nbias vfine vdd 0 tune_vi
Ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1

.options method=trap
.tran 2p 160n 0 5p
.meas tran vmid avg v(v_mid) from=60n to=160n
.meas tran vhigh max v(vctrl) from=60n to=160n
.meas tran vlow min v(vctrl) from=60n to=160n
.meas tran up_high max v(up) from=60n to=160n
.meas tran dn_high max v(dn) from=60n to=160n
.meas tran vctrl_error_mv param='1000*max(abs(vhigh-vmid), abs(vlow-vmid))'
.meas tran pump_pulses_v param='max(up_high, dn_high)'
.end
