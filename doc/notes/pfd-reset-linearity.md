# pfd: reset timing against phase error

## Cause

With the NOR of the two QN outputs, the up pulse grew by only 3.8 ps when the reference lead went
from 0 to 5 ps (4.8 ps for the next 5 ps). When both QN outputs fall together, the two series PMOS
devices of the NOR turn on slowly, so resetn arrives about 2 ps later than when one input settles
first. The QN edges of the x1 flip-flop are slow, which widens this window.

## Fix

Both-high is now detected by a NAND of the buffered outputs (qup, qdn), whose edges are about
6 ps. The up pulse grows by 4.2 ps for the first 5 ps and 5.0 ps for the next at tt. The
remaining 0.8 ps shift is common to up and dn, so the net pump charge is unaffected (0.44 and
0.43 fC per 5 ps at tt).
