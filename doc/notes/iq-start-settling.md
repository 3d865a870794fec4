# iq bench: codes measured before the converters had settled

## Cause
The converters' inputs are AC-coupled and bias themselves through 2 MOhm, so their bias moves for
a few ns after the ring starts. With the stepping run starting 2.5 ns after the ring, seed 9 at
tt needed I's code 15, which the run measures second, 3.3 ns after the start: 50.06% there, and
49.93% in the final run at the same code, 0.13% apart (bench limit 0.1%). On the same deck without
mismatch (tt, band 8) the duty of single cycles is 0.26% short of its final value 1 ns after the
start, 0.13% after 2 ns, 0.05% after 3 ns and 0.03% after 4 ns.

## Fix
The first code change comes 4 ns after the ring starts; the starts that find the seed's band and
vctrl count toward it. The codes far from 8 still come first, so the codes the duty loop visits
most are measured last, and the bench fails when the final run's duty at the chosen code differs
from the stepping run's by more than 0.1%.
