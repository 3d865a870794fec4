# vco: quadrature after the duty trim

## Cause
The iq bench reads quadrature on rising edges at the codes where the duty loop ends. Its worst
seeds gave 3.894 deg at tt (seed 16), 5.253 deg at ss (seed 11, I at code 9 and Q at 7) and
4.217 deg at ff (seed 16), against 5 deg. Two parts add up.

- The trim moves the rising edge. It shifts the converter's crossing along the ring's edge, so a
  code moves the rising edge by about half the duty step. On the ss deck without mismatch, at band
  9 and 0.3733 V (seed 11's lock point), quadrature reads +0.01 deg with I and Q at code 8, +2.50 deg with I at 9 and Q at
  7, and -2.52 deg with I at 7 and Q at 9 (4 ns runs, schematic). The duty loop sets the two codes
  apart whenever the two converters' duty errors differ.
- Mismatch in the ring's tail legs and in clk_buf. For seed 11 at ss, at codes 9 and 7, each group
  mismatched alone with the rest nominal moved quadrature from +2.50 to +3.63 deg (the delay cells'
  tail legs, 3 to 24 fins each) and to +3.63 deg (clk_buf, div_buf and the prescalers); the input
  pairs, loads and cross pairs, the converters, the bias and the dummy fronts moved it by 0.2 deg
  at most, and every device together gave +5.24 deg. With the converter before its trim moved into
  the self-bias, seed 16 at tt read -5.62 deg, of which the tail legs of stage 1 alone gave
  -3.55 deg: its fixed leg Nfix (19 fins) drew -11.6 mV, 3.4 sigma.

## Fix
None yet. A trim that moves only the falling edge would leave the rising edges in place, and the
tail legs and clk_buf could get more fins. The specification leaves a phase trim to later work.
The row stays on the pending list with the ss figure.
