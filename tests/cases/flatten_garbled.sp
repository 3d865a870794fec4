.subckt top a y vdd vss
Xbuf a y vdd vss inv
Qbad a y vss npn
.ends top
