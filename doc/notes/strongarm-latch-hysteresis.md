# strongarm: hysteresis from the held decision

## Cause

The first output latch was a NAND SR latch driven by x and y directly. The held decision sets
the state of each NAND's stack, and with it the gate capacitance that x and y see: the NAND
whose output is low has its series node at ground and its input device's channel formed, the
other has its series node floating near vdd - Vt. x and y were loaded unequally according to the
last decision, so the comparator leaned towards it. On a staircase of 0.5 mV steps (32-fin
inputs, tt, 1 pF on both inputs, nominal devices) the trip came at +1.4 to +1.9 mV at half
supply, +0.9 to +1.4 mV at 0.32 vdd and +2.9 to +3.4 mV at 0.68 vdd, where it should have been
zero.

## Fix

x and y now drive a minimum inverter each, and the inverters drive a NOR SR latch. Both x and y
are high at every strobe, so both inverters present the same load whatever the latch holds. On
the same staircase, ramped up and down, the trip lies between -0.1 and +0.4 mV in both
directions at all three input levels.
