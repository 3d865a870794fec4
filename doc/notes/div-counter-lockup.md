# div678: closed loops outside the count

## Cause

The counter is a Johnson (twisted-ring) counter of four flops, closed after the third
flop for divide by 6, after the fourth for divide by 8, and through a NAND of the last two
for divide by 7. A plain twisted ring has states that are not on its count. We enumerated
all 16 power-up states of the first netlist:

| mode | cycles reached |
|---|---|
| divide by 6 | the 6-state count, and a 2-state loop (q0 q1 q2 = 101, 010) |
| divide by 7 | the 7-state count only |
| divide by 8 | the 8-state count, and a second 8-state loop (0100, 1010, 1101, ...) |

A counter that powers up in one of the extra loops never leaves it. In the divide-by-8
loop q0 rises three times in eight clocks, so the PFD would see three feedback edges a
cycle.

## Fix

Flop 2 (the third of the ring) now loads q1 and (q0 or q2) in place of q1 alone. This changes no state
on any of the three counts and sends every other state into the count within five clocks.
It costs one OAI21 and an inverter, since the flop then holds the complement of q2. The
testbench starts the counter in state 1010, which lies on both of the old extra loops. A
transistor run at tt from each of the 16 states in each mode reached the count every time.
