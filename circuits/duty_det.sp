.subckt duty_det clk clkb strobe chop zero o3 o2 o1 o0 hi vdd vss
Xavg clk clkb chop zero avg_p avg_n vdd vss duty_avg
Xcmp avg_p avg_n strobe hi o3 o2 o1 o0 vdd vss strongarm
.ends
