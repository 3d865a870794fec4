# Ring decks at ff: the converters' latch at DC

## Cause

The ring decks of the osc and settle benches found no operating point at some points at ff once
the converter's trim moved into its self-bias. The last node voltages were all NaN, so the node
ngspice named (xbias.enb) was only the first in its list. The singular matrix warnings during
gmin stepping named xconvq.cn, xconvq.cp, xconvq.tr, xbufq.a, xbufq.b and clkq.

We ran the settle bench's failing deck (band 7, vctrl 0.4256 V) and variants of it outside the
benches, each with a 5 ps transient so that only its operating point is solved.

- Every deck with the converters and clk_buf failed direct Newton and gmin stepping at ff, and
  then rested on source stepping, which failed at 6 of 16 points from 0.410 to 0.440 V.
- Without clk_buf and div_buf, gmin stepping converged at all 16. With bias_gen replaced by
  sources at its solved levels (a split of the deck, never a bench), source stepping converged at
  all 16, so bias_gen decides only whether source stepping rescues a point.
- A converter with div_buf as its only load converges by gmin stepping to the latch's
  metastable point: cp and cn at 0.352 V, 77 uV apart, since both first stages bias themselves at their trip
  points. With clk_buf behind it, gmin stepping fails, and source stepping finds the latched
  point (cp 0.706 V, cn 0.026 V), which is also the one the whole deck reaches when it converges.
- The converter as it was before the trim moved converged by gmin stepping with clk_buf as well.
  Its latch also sat at the metastable point (cp and cn at 0.349 V), but its trim stage put clk at
  0.2 mV. The new converter with its DAC left out (mp tied to bp through the 50 kOhm) failed like
  the full one, and one with mirror-image ladders failed too, so the DAC is not the cause.

So the latch's undecided DC state, with clk_buf's own latches behind it, defeats gmin stepping.
The latch has this state in the real circuit too, but a running ring never leaves it there. We
did not find why clk_buf turns it into a failure while div_buf does not.

## Fix

The osc and settle ring decks start each converter's latch decided with `.ic` (cp at vdd, cn at
0 V), a state the circuit has whenever the ring runs. The op solves the rest with these two nodes
held, and the transient releases them. They settle to their own levels within a few picoseconds,
long before the 3 ns start-up that the benches leave out. The bias is not touched: nbias, vswing,
v_mid and v_lo at the transient's start match the free operating point to 1 uV.

| deck, operating point only | tt | ss | ff |
|---|---|---|---|
| settle deck, 21 points from 0.25 to 0.45 V, and osc deck, 16 bands at both window ends, with the latch start | 53 of 53 | 53 of 53 | 53 of 53 |
| the same at ff without it | | | 33 of 53 |

With the latch start every point converges by gmin stepping at rshunt 1e9 in about 750 Newton
iterations on average at ff, against 2000 to 5000 before. At 0.4256 V the full 6 ns run reads
4.00003 GHz. The converged neighbour at 0.4251 V reads 3.99893 GHz with the latch start and
3.99892 GHz without it, so the start leaves the frequency where it was. The tenfold and
hundredfold rshunt attempts are gone from both benches. The osc bench keeps its gear retry and
its inward nudges for transients that stop early.

## Bench runs at ff

`signoff sim` of both benches at ff at a88b3ae, schematic:

| bench | figures | retries | ngspice CPU |
|---|---|---|---|
| settle | fit points 3.88485, 3.99892, 4.03668 and 4.00002 GHz at 0.3675, 0.42508, 0.44508 and 0.42564 V; lock_all 5.124 ps, lock_all_held 0.024 ps | none | 195.8 s |
| osc | band_low 1.6613 GHz, band_high 5.8848 GHz, band_overlap 54.57% | none, no point nudged | 190.7 s |

The settle bench's first three fit points read as in its earlier run at ff, and the fourth now
lies on the line through its neighbours. We also have a run of the osc bench without the latch
start, stopped after its first deck, in which 28 of the 32 points ran to their end. 20 of them read
within 0.003% of the run above. The other 8 differ by 0.03 to 0.18%, and those are the points whose
operating point had failed in that deck while their transients ran on and were kept. The release's
table has 49.59% overlap at ff from an earlier run, which we did not trace point by point.

## The model bench's ring deck

The model bench's ring deck has the same converters and clk_buf. With the latch start there too
(`signoff sim` at 2713abf, schematic) the band table needed 0, 0 and 1 nudged points at tt, ss
and ff, against 10, 0 and 11 in the CI run at 40489b9, and the bench took 5.3, 8.5 and 6.0 CPU
minutes against 7.8, 10.8 and 8.8. Its fit moved from the committed sets by 0.04, 0.42 and 0.01%,
and the sets were made again from those runs.

## What is left

- The osc bench keeps a point whose transient ran to its end in a session whose log shows an
  error, and ngspice runs the transient on after a failed operating point. With the latch start no
  point fails there, but the bench should still refuse such a run.
