* BEHAVIOURAL OSCILLATOR AND DIVIDER
* Stand-in for vco and divider in the settle bench only; never part of the IP.
* The phase deviation is integrated on a 1 nF node in cycles, and the absolute
* phase keeps f0*time in double precision instead of a large node voltage.
.subckt vco_model vctrl clk_i clk_ib clk_q clk_qb fb vdd vss f0=4e9 v0=0.35 kvco=2e9 n=16 phase0=0 rout=200
* integration starts after the operating point, which must not see the integrator
Vrun run vss PWL(0 0 1p 1)
Bph vss ph i = 1n*{kvco}*(v(vctrl)-{v0})*v(run)
Cph ph vss 1n
Rph ph vss 1e12
Bi ci vss v = v(vdd)/2*(1+tanh(20*sin(6.283185307*({f0}*time+v(ph)+{phase0}))))
Bib cib vss v = v(vdd)/2*(1-tanh(20*sin(6.283185307*({f0}*time+v(ph)+{phase0}))))
Bq cq vss v = v(vdd)/2*(1+tanh(20*sin(6.283185307*({f0}*time+v(ph)+{phase0}-0.25))))
Bqb cqb vss v = v(vdd)/2*(1-tanh(20*sin(6.283185307*({f0}*time+v(ph)+{phase0}-0.25))))
Bfb cfb vss v = v(vdd)/2*(1+tanh(20*sin(6.283185307*({f0}*time+v(ph)+{phase0})/{n})))
Ri ci clk_i {rout}
Rib cib clk_ib {rout}
Rq cq clk_q {rout}
Rqb cqb clk_qb {rout}
Rfb cfb fb {rout}
.ends vco_model
