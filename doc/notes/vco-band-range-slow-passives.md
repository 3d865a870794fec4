# vco: top band short of 4.2 GHz with fast devices and slow passives

## Cause
Every ring current copies bias_gen's 0.32 vdd / Rref, so the bands move as 1/rscale. The sign-off
corners pair fast devices with 0.8 times the passives, and the osc bench had run at only one
crossing, slow devices at -40 C. With fast devices and every resistor and capacitor at 1.2 times
nominal, band 15 ended at 4.00 to 4.12 GHz at the window end, against 4.2. The fast devices make it
worse. In band 0 at 125 C and 0.665 V, slow devices with 0.8 times the passives drew 1.25 times the
ring's supply current of fast devices with 1.2 times (the passives alone would give 1.5) and ran
1.93 times faster, so the outputs carry more gate capacitance with fast devices.
The bench itself stopped at -40 C there: its run length comes from a band plan guess, band 0 ran
near 1.0 GHz, below the guess's reach, and the runs held too few cycles.

The other passive crossing sets the low end. With slow devices and 0.8 times the passives, band 0
starts at up to 2.59 GHz (125 C, 0.735 V), 9% under the 2.85 GHz of band_low. A shift of the whole
band plan would help one crossing at the cost of the other, so the range itself had to widen.

## Fix
- The band legs of the delay cell and of the replica grow from 6/12/24/48 to 7/14/28/56 fins a
  stacked device, their switches from 3/6/12/24 to 4/7/14/28. The fixed leg and the fine leg are
  unchanged, so band 0 and the oscillator gain in a band stay, and band 15 carries about 11% more
  current. The band step grows with it, so the overlap of adjacent bands falls to 29 to 31% at the
  tightest settings.
- The osc bench runs again, longer, any point whose ring ran too slowly for its run, planned from
  the frequency it showed.
- The configuration holds band_high, band_low and band_overlap with fast devices and slow passives
  at both supply ends and both temperature ends (rows band_high_slow_passives,
  band_low_slow_passives, band_overlap_slow_passives).

We did not take the two other ways we weighed. Less output capacitance and a smaller fixed leg
would keep the overlap, but the ring would lock 4.0 GHz on less current, with more phase noise.
A larger fine leg would keep the overlap too, but it raises the oscillator gain, the loop
bandwidth and tune_vi's share of the jitter.

## Runs
`signoff sim signoff/lizard_quad.toml osc` with `--at rscale=1.2 --at cscale=1.2 --at vdd=0.665,0.735
--at temp=-40,125` at ff and the same with 0.8 at ss (schematic, 0.3 fF). Before is the tree of
6ec5a53 with the bench's longer runs, and the CI run at 02b7ac8 for the sign-off corners. After is
dd10d92: its clean-clone CI run for the sign-off corners and fast devices with slow passives, and
`signoff sim` by hand on the same circuits for slow devices with fast passives.

| setting | band_high before | after | band_low before | after | band_overlap before | after |
|---|---|---|---|---|---|---|
| ff, passives 1.2, -40 C, 0.665 V | 4.043 GHz | 4.405 GHz | 1.062 GHz | 1.062 GHz | 48.93% | 40.09% |
| ff, passives 1.2, -40 C, 0.735 V | 4.119 | 4.484 | 1.019 | 1.019 | 57.61 | 50.25 |
| ff, passives 1.2, 125 C, 0.665 V | 4.004 | 4.351 | 1.340 | 1.341 | 41.00 | 30.90 |
| ff, passives 1.2, 125 C, 0.735 V | 4.109 | 4.462 | 1.342 | 1.342 | 50.54 | 42.08 |
| ss, passives 0.8, -40 C, 0.665 V | 7.613 | 8.260 | 2.385 | 2.386 | 44.14 | 34.53 |
| ss, passives 0.8, -40 C, 0.735 V | 7.822 | 8.488 | 2.343 | 2.344 | 53.67 | 45.71 |
| ss, passives 0.8, 125 C, 0.665 V | 6.497 | 6.602 | 2.579 | 2.580 | 39.67 | 29.17 |
| ss, passives 0.8, 125 C, 0.735 V | 6.874 | 7.047 | 2.585 | 2.586 | 49.80 | 41.16 |
| tt | 5.521 | 6.003 | 1.688 | 1.689 | 50.16 | 41.64 |
| ss | 5.167 | 5.552 | 1.814 | 1.815 | 40.63 | 30.50 |
| ff | 5.727 | 6.221 | 1.541 | 1.541 | 56.22 | 48.64 |

At the worst fast-slow setting (125 C, 0.665 V) 3.0 GHz lies in bands 7 and 8, 3.5 GHz in 10 and
11 and 4.0 GHz in 13 and 14. With slow devices and fast passives the three lie in bands 0 to 4. In
band 15 at ss and the top of the window, vbp now comes down to 0.08 V (operating point of the osc
deck), with the replica amplifier's output at 0.25 V, inside its range.
