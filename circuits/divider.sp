.subckt divider in s1 s0 fb vdd vss
Xprescaler in half vdd vss tspc_div2
Xcounter half s1 s0 fb vdd vss div678
Chalf half vss {cwire}
.ends
