# dse: the converters' self-bias while disabled

## Cause

With the ring stopped and the part disabled, each converter front's self-biased inverters sat at
their trip points: 66 to 94 uA a converter (whole-IP operating point with enable low, by hand).

## Fix

While disabled, Npgpoff pulls gp to vdd and Nngnoff pulls gn to vss, so the inverters leave their
trip points, clk_i and clk_q stop high and clk_ib and clk_qb low. The pull-ups and pull-downs are
1 fin at L = 40 nm, and each node also carries an off device of the other kind, so the enabled
trip point sees equal leakage from both rails.

## What is left

- The inverter's input and output then sit at opposite rails, so 0.7 V lies across Rfp and Rbp
  (550 kOhm), about 1.27 uA on each side. The trim ladders carry current set by the code. The
  disabled bench reads 3.34 uA a converter at tt (rshunt of 300 MOhm included).
- The dummy fronts on stages 2 and 4 take their trim's top bit from the ring's enable, so their
  ladders sit at code 0 while disabled: 2.63 uA a front against 4.10 uA at code 8 (disabled bench,
  tt).

## Attempt not taken

A 1-fin pass gate between mp and Rfp and between mn and Rfn, which opens the feedback while
disabled, with the n-side ladder drivers made NANDs with enable. In a single-converter operating
point of our own at tt a converter drew 0.007 uA disabled. Enabled, the pass gate's capacitance on
mp delayed the converter by 2.0 ps and raised its power by 3%, and the iq bench's quadrature rose
from 4.45 to 4.88 degrees at tt and from 3.99 to 4.70 at ss (16 seeds, the ss worst seed's Q trim
moving by one code), against a limit of 5. We kept the quadrature margin and the 11.9 uA that the
four fronts draw while disabled; disabled_current stays at 19.4 uA at tt against 50.
