* ports: vctrl v_mid nbias vswing b3 b2 b1 b0 s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
.subckt ring vctrl v_mid nbias vswing b3 b2 b1 b0 s1p s1n s2p s2n s3p s3n s4p s4n vdd vss

* BIAS
Xtune vctrl v_mid nbias vfine vdd vss tune_vi
Xrep vbp vswing nbias vfine b3 b2 b1 b0 vdd vss replica_bias

* STAGES
* Stage 1 takes stage 4 crossed, the one inversion of the ring.
X1 s4n s4p s1p s1n vbp nbias vfine b3 b2 b1 b0 vdd vss delay_cell
X2 s1p s1n s2p s2n vbp nbias vfine b3 b2 b1 b0 vdd vss delay_cell
X3 s2p s2n s3p s3n vbp nbias vfine b3 b2 b1 b0 vdd vss delay_cell
X4 s3p s3n s4p s4n vbp nbias vfine b3 b2 b1 b0 vdd vss delay_cell

* DUMMY CONVERTERS
* Stages 1 and 3 drive the I and Q converters outside the ring. Stages 2 and 4 get the
* converter's front end with its trim at 1000, so the four stages see equal loads. The output
* stage's gates behind it (6 fins at about 55 aF) stay as fixed capacitance.
Xd2 s2p s2n d2p d2n vdd vss vss vss vdd vss dse_front
Xd4 s4p s4n d4p d4n vdd vss vss vss vdd vss dse_front
Cd2p d2p vss 0.33f
Cd2n d2n vss 0.33f
Cd4p d4p vss 0.33f
Cd4n d4n vss 0.33f

* WIRE LOAD
Cw_vbp vbp vss {cwire}
Cw_vfine vfine vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_s2p s2p vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_s3p s3p vss {cwire}
Cw_s3n s3n vss {cwire}
Cw_s4p s4p vss {cwire}
Cw_s4n s4n vss {cwire}
.ends ring
