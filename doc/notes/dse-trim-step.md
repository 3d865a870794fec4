# dse: a trim step that shrank at ff

## Cause

The trim stage after the latch moved one unit of width from pull-up to pull-down for each code,
against 13 fF. Each code changed a delay, and a delay scales with device strength while the
period does not. At 4.0 GHz and 0.15 fF the outpath bench read a step of 0.68% at ss and 0.24% at
ff. With the step held under 0.7% at ss, ff reached only +1.3% above code 8, against about +1.7%
at the worst of 8 mismatch seeds.

## Fix

The trim now acts on the first stage's self-bias, ahead of the latch. No DC current flows into gp,
so its bias is the mean of mp. mp used to be bp itself, and is now bp divided against a 4-bit R-2R
DAC (50 kOhm from bp, a 350 and 700 kOhm ladder). A code moves the bias of gp by a fraction of vdd,
and so moves the crossing along the ring's own edge. The ring's swing follows vdd and its edges
take a fixed share of the period, so the duty step is a ratio of resistors and of swing to vdd. It
does not depend on device strength or on frequency.

- The p side's DAC rises with the code and the n side's, on the complement bits with its end leg
  on vdd, falls with it. Both move the crossing one way, and 1000 leaves the two sides equal, so
  code 8 is the untrimmed converter.
- The DAC is ideal resistors and four static inverters whose outputs sit at the rails, so it adds
  no threshold mismatch.
- The feedback resistor went from 2 MOhm to 500 kOhm. At 2 MOhm a code settled with a time
  constant of about 3 ns at ss, and a reading from 4 to 6 ns after the start showed about 20% less
  reach than a 30 ns run. At 500 kOhm the duty at 1.8 GHz is within 0.1% of its value at 4 GHz (tt).
- The old trim stage and its 13 fF are gone. The latch drives a plain 3-fin inverter and the same
  4-fin output inverter as before. The ring's dummy converters keep 0.33 fF on cp and cn for the
  new stage's gates.

A trip point set by a width ratio would also act on the ring's edge, but it moves with gm/ID and
so with temperature. A resistor ratio does not, so we did not build that version.

## Results

Trim bench (schematic, one converter with clk_buf, div_buf and tspc_div2 as load, ring-like
trapezoids of 0.25 V at 0.7 V scaled with vdd, 10 cycles after each code change):

| corner | code 0 | code 7 | code 8 | code 9 | code 15 | largest step | below 8 | above 8 | largest step, 3.0 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 45.50% | 49.39% | 49.94% | 50.49% | 53.83% | 0.565% | 4.45% | 3.89% | 0.565% |
| ss | 45.60% | 49.34% | 49.90% | 50.40% | 53.61% | 0.556% | 4.30% | 3.71% | 0.542% |
| ff | 45.32% | 49.40% | 49.98% | 50.57% | 54.07% | 0.591% | 4.66% | 4.09% | 0.590% |

Every step raises the duty at every corner and at both frequencies. The trim_settling run at ss,
with 40 cycles after each code, differs from the bench's run by 0.023% at most.

The outpath bench (schematic, input crossing to the rising clk_buf output, converter supply at
4 GHz) compares the two converters. The old figures were read 3 ns after the start and the new
ones 4 ns after it.

| corner | delay, old | delay, new | power, old | power, new | input capacitance, old | new |
|---|---|---|---|---|---|---|
| tt | 102.5 ps | 79.6 ps | 101.5 uW | 30.3 uW | 510 aF | 495 aF |
| ss | 139.5 ps | 103.7 ps | 101.9 uW | 25.8 uW | 489 aF | 468 aF |
| ff | 76.7 ps | 60.3 ps | 106.4 uW | 39.5 uW | 527 aF | 534 aF |

The skew between clk_buf's outputs did not move. The osc bench at tt reads band_low 1.772 GHz,
band_high 5.617 GHz and band_overlap 49.38%, against 1.76, 5.60 and 49.38 before.

## Reach

We ran the trim bench's deck at code 8 with every transistor of the converter and of clk_buf
given a seeded threshold offset (15 mV over the square root of its fins), 16 seeds at each corner,
outside the benches. The shift of the converter's duty that makes clk and clkb equal in duty was
+2.13% at worst (ff) and -1.39% at worst (ss). The trim_reach_low and trim_reach_high rows ask
for 2.5%, which leaves some room for the ring's own mismatch, not in that run.
