# dse: duty skew from the self-biased first stage

## Cause

Each converter input is AC-coupled into an inverter that biases itself through a 2 MOhm resistor
from its output. The resistor sets the mean of gp equal to the mean of bp, and that equals the trip
point only while the stage is linear. The first stage clips unevenly (bp ran from 0.01 to 0.64 V at
tt), so the bias settled about 45 mV under the trip point and bp was high for only 42% of the cycle
at half supply. With a 1-fin cross-coupled pair after the second stage, dse out came to 45% at
tt 4 GHz and 43% at ss 7.8 GHz.

## Fix

The shift is the same on both sides, so bp and bn still cross where inp and inn cross. We made the
cross-coupled pair on cp and cn as strong as the second-stage inverters (4 fins each), so the two
nodes switch together at that crossing and not at each inverter's own threshold. Untrimmed duty at
dse out is now within 1% of 50% at tt, ss and ff from 2.05 to 7.8 GHz.

- A 5-fin latch is stronger than the inverters and sticks at ss 7.8 GHz (40% duty), so we keep it
  equal to them.
- A shorted-inverter load on the first stage, tried first to keep it linear, made the skew worse
  (bias 0.27 V against a 0.34 V trip point), because the devices are near threshold.
