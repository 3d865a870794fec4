# duty_avg: comparator kickback through the switches

## Cause

The first duty_avg put the chopping and zero switches, one-fin transmission gates, straight onto
the comparator's 64-fin input devices. When the strobe rises, the tail and the integrating nodes
fall and pull charge out of both gates through their gate capacitance. With nothing but wire and
gate on avg_p and avg_n, the inputs followed this kick through the switches, and the switches'
own threshold mismatch made the two sides differ. With both inputs on one average (zero = 1),
seeds 10 and 14 at tt read hi = 1 at every trim code, so their offset was more than the 8.6 mV
that code 0 moves the trip, although the comparator alone measures about 3 mV sigma.

## Fix

Each comparator input has 20 fF to ground after the switches. The capacitors hold both inputs
through the decision, and the switches recharge them between strobes. Seeds 10 and 14 then end
the offset trim at codes 3 and 6; 50 fF gave the same codes. At each chop the capacitors move
their charge from one average to the other, which shrinks the difference the comparator reads
for a few nanoseconds (about 13% at the next strobe in the block deck) but never its sign.
