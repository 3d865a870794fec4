# vco: stacked tail legs for quadrature and band steps under mismatch

## Cause
The clean-clone CI run at 4b7ed04 (power-down in place, ring about 0.8% faster at band 8) ended
with the iq bench failing at tt. Seed 16 now locked in band 7 at 0.404 V, where its quadrature read
-5.24 deg at the trimmed codes and -5.36 deg at code 8 for both sides, against 5. Its own probe runs
read -3.55 deg in band 8 at v_mid and -7.0 deg in band 6, so the seed's error grows as its band
falls. The same seed at 125 C found no band: band 8 ran at 4.09 GHz at the bottom of the control
window (0.224 V) and band 7 at 3.89 GHz near its top (0.390 V), so the step from band 7 to 8 at
the top bit's carry was wider than the window's reach. Both are the tail legs' own offsets: the
fixed leg of stage 1 alone gave -3.55 deg of this seed's quadrature in an earlier run
(doc/notes/vco-quadrature-after-trim.md), and the band legs carry their offsets into each band step.

## Fix
The fixed leg and the four band legs of the delay cell and of the replica are now two L40 devices
in series at twice the fins: the current of one device at four times its area, so each leg's
offset halves. We first tried one device at four times the fins and four times the length, as in
attempt 2 of the quadrature note. At L160 the kit's devices carry 31% more than at L40 from the
same gate voltage at tt (28% at ss, 34% at ff; 0.369 V gate, 0.25 V drain, operating point of one
device), while nbias comes from an L40 diode, so the band plan moved about two bands (osc at tt:
band 0 low 2.30 GHz, band 15 high 7.01 GHz, overlap 31.7%). The stack of two L40 devices carries
2.2% less than the single 19-fin device at tt and tracks it within 0.5% at ss and ff. The band
switches, the enable switches and the fine leg are unchanged; the fine leg mirrors tune_vi's L40
diode.

The ring noise bench takes a device's noise to the tail through every device of its leg, so the
lower half of a stack is counted.

## Runs
`signoff sim signoff/lizard_quad.toml BENCH --corner tt` on the working tree (schematic, 0.3 fF):

| figure | 4b7ed04 (CI run) | stacked legs |
|---|---|---|
| band_low, tt | | 1.688 GHz |
| band_high, tt | | 5.521 GHz |
| band_overlap, tt | | 50.16% |
| quadrature, worst of 16 seeds, tt | 5.24 deg (seed 16, band 7), bench failed at 125 C | 4.55 deg (seed 12, band 6) |
| quadrature sigma over the seeds, tt | 2.44 deg | 1.65 deg |
| duty_trimmed, tt | 0.79% | 0.80% |
| seed 16 at 125 C | no band within the window | band 9 at 0.295 V |

The model's parameter sets were regenerated at tt, ss and ff (`python3 -m model.params CORNER`;
drift against the sets of 4b7ed04 4.38, 2.19 and 6.92%). The model's jitter estimate at ss reads
11.99 ps against 11.73 before. The CI run of the commit that carries this change gives every
corner.
