# Static phase offset from the feedback edge

## Cause
Locked at tt, the feedback reached the PFD about 10 ps ahead of the reference. The pump's charge
balance is within 1% with ideal drive, which accounts for under 1 ps. The two PFD inputs differ in
their drive: the reference comes from ref_buf with a 4.4 ps edge (20 to 80%), the feedback straight
from the divider's last flip-flop with a 32.6 ps edge into the flip-flop's clock pin and the wire
(loop bench at tt, in lock). The clock pin triggers later on the slower edge, so the loop settles
with the feedback's mid-level crossing early.

## Fix
The feedback passes through a second ref_buf, placed at the PFD as its feedback receiver, so both
clock pins see the same edge. The loop bench now measures the phase error at the two PFD inputs.
At tt the settled offset after the loop bench's reference step is -0.9 ps, against -9.8 ps
before, and the loop run's mean over its locked window is -1.8 ps (loop bench, schematic).
