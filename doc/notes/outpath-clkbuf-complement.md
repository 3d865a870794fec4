# clk_buf: complement out of line at ss

## Cause

clk_buf splits its input into a true path of four inverters and a complement path of three
inverters and an always-on transmission gate. With equal NMOS and PMOS fins, the true path holds
two slow rising edges against one in the complement path. At ss 4 GHz outb fell 3.9 ps before out
rose and rose 3.2 ps after out fell, so out and outb summed to 97% of the period. The duty detector
averages an output against its complement, so such a gap would be read as a duty error of about
half its size.

## Fix

Every inverter now has more PMOS than NMOS fins (3:2 in the split, 4:3 in the predrivers, 10:8 in
the drivers), and a second cross-coupled pair ties the predriver outputs. The two edges are within
1 ps of each other at every corner, and out and outb sum to between 100.1% and 100.7% of the period
at 4 GHz.
