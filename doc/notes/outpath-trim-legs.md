# dse: trim legs that loaded the first stage

## Cause

The first trim put switched legs on the second-stage inverters, pull-down on the cp side and
pull-up on the cn side, with t3 choosing the direction. Two faults followed.

- The 1-fin first stage drove 15 to 31 fins of leg gates. bp saw mostly NMOS gates and bn mostly
  PMOS gates, whose capacitance moves in opposite ways over the swing, so the two sides skewed
  apart (bp 38.6% against bn 30.8% duty at half supply) and dse out sat at 44.6% with the trim
  neutral.
- When t3 changed, every leg changed state at once, and code 0111 gave a lower duty than 1000. The
  trim was not monotonic, and the duty loop could not have used it.

## Fix

The trim moved to its own stage after the latch, driven by cp (out side) and by cn (a dummy copy
with the same bits, so the latch nodes load alike). The stage carries a fixed base, code units of
pull-down and 16 - code units of pull-up, each unit a 1-fin driven device over a 1-fin switch,
with 13 fF on its output to set the delay that the legs modulate. Every step moves one unit from
pull-up to pull-down, so the trim is monotonic and 1000 is balanced. No complement of a trim bit is
needed.
