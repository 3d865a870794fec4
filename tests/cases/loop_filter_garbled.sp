.subckt loop_filter vctrl h1 h0 v_lo v_mid v_hi vdd vss
.param rfilt=3.3k
.param c1filt={36p*cscale}
.param c2filt={c1filt/10}
Rz vctrl zero {rfilt}
C1 zero vss {c1filt}
C2 vctrl vss {c2filt}
.ends
