* vco: ring, converters, output buffers and the divider's buffer
.subckt vco vctrl v_mid nbias vswing b3 b2 b1 b0 en ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 clk_i clk_ib clk_q clk_qb
+ div_clk vdd vss
Xring vctrl v_mid nbias vswing b3 b2 b1 b0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring

* I FROM STAGE 1
Xdse_i s1p s1n out_i ti3 ti2 ti1 ti0 en vdd vss dse
Xbuf_i out_i clk_i clk_ib vdd vss clk_buf
Xdiv_i out_i div_clk vdd vss div_buf

* Q FROM STAGE 3
* The Q converter drives the same buffer and a clocked dummy prescaler, so I and Q see one load.
Xdse_q s3p s3n out_q tq3 tq2 tq1 tq0 en vdd vss dse
Xbuf_q out_q clk_q clk_qb vdd vss clk_buf
Xdiv_q out_q div_q vdd vss div_buf
Xdummy div_q dummy_half vdd vss tspc_div2

Cw_out_i out_i vss {cwire}
Cw_out_q out_q vss {cwire}
Cw_div_q div_q vss {cwire}
Cw_half dummy_half vss {cwire}
.ends vco
