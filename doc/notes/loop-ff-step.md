# Loop bench at ff: a stall at 4 ps put every run at 2.5 ps

## Cause
The loop bench at ff took 26.4 CPU minutes in the CI run at 835c658, every run at 2.5 ps, because
its first forced run stalls at 4 ps 0.41 ns into the run. We ran that deck (forced_band7 of
`signoff sim signoff/lizard_quad.toml loop --corner ff`, schematic) alone in ngspice and read its
counts (`rusage all`). At 0.40 ns the I converter's first edges switch its lightly loaded nodes
(the dummy output outd, then out and the divider's clock) at up to 0.2 V/ps, a full swing inside
one 4 ps step. ngspice names vh0 when it gives up, a node that does not move then.

| change from the bench's deck | simulated | Newton iterations | time points | result |
|---|---|---|---|---|
| none, 4 ps | 7 ns | 4262 | 135, 15 rejected | stopped at 0.41 ns |
| itl4 = 40 | 0.6 ns | 4262 | 135 | stopped at 0.41 ns |
| reltol = 2e-4 | 0.6 ns | 3636 | 92 | stopped at 0.21 ns |
| chgtol = 1e-15 | 7 ns | 6542 | 401, 51 rejected | stopped at 1.24 ns |
| chgtol = 1e-16, trtol = 30 | 7 ns | 4134 | 382, 43 rejected | stopped at 1.18 ns |
| chgtol = 1e-16 | 1 ns | 2394 | 601, 165 rejected | finished, 2.4 times the points of 4 ps |
| 3.5 ps | 7 ns | 9701 | 2023 | finished |
| 3 ps | 7 ns | 10277 | 2356 | finished |

We did not count the run at 2.5 ps, which needs at least 2800 points. At 3.5 ps each point at ff
took 4.8 iterations, against 4.4 at 3 ps and at 4 ps at tt, so the larger step saves fewer
iterations than points.

## Tried and not kept
A run that stalled moved the bench to the next step of 4, 3.5 and 2.5 ps. In the loop bench at ff
(`signoff sim` of the working tree, schematic) band 7's forced run passed at 3.5 ps, band 8's
stalled at 3.79 ns, ngspice naming vh0 again, and every run went on at 2.5 ps. That costs more
than going to 2.5 ps at once, so the bench keeps its one fallback step of 2.5 ps and the loop bench
at ff still takes about 26 CPU minutes. We did not find a setting that takes the converter's edges
at 4 ps.

## Also seen
The operating point of each run of the whole deck costs about as much as 3 ns of its transient. With the
start state's 1400 node voltages as `.ic`, one iteration of the operating point took 85 ms against
6 ms without them (preset_0 of the lock bench at tt, run alone: 407 iterations, 34.4 s), since
ngspice clears a matrix row for every such node at every load. The lock bench runs five of these
and the loop bench six or more. We left the start state as it is.

## Since: operating points by source stepping, and the two causes of the stall
Most of each operating point was gmin stepping. With `gminsteps=0` ngspice goes straight to
source stepping: preset_0 of the fifth release's redesign at tt (five such runs at once on eight
cores) took 24.6 CPU seconds against 80.4, to the same voltages within 16 uV over its 1800 nodes,
and its preset runs at ss and ff ended within 1 nV of the runs with gmin stepping. The transient
decks of the loop and lock benches now take it. The start state's own operating point (`op`, hold
closed) stays as it was: on that deck at ss source stepping left clk_buf's inner nodes in the other of their
two static states.

Every run at ff took 2.5 ps, so the bench now starts there at that step, which saves the first
forced run at 4 ps that always stalled.

We then found what stalls a run at ff at 4 ps, on forced runs of the loop deck run by hand in
ngspice:

| deck | change from the bench's deck at ff, 4 ps | result |
|---|---|---|
| redesign, secant run | none | stalled at 0.40 ns |
| redesign, secant run | 0.8 fF on the converters' dummy outputs outd | finished 7 ns: 1782 points, 9007 iterations (11454 at 2.5 ps) |
| redesign, secant run | outd loaded by MOS gates of 8 P and 6 N fins, as out by clk_buf and div_buf | finished 7 ns: 1782 points, 9011 iterations |
| this release, bands 7 and 8 | the MOS gates | finished 7 ns |
| this release, secant run | the MOS gates | stalled at 5.05 ns, at a reference edge, ngspice naming ref_in |
| this release, secant run | the MOS gates, reference through 1 kOhm in place of 200 Ohm | finished 7 ns: 1795 points, 9480 iterations |
| this release, secant run | the MOS gates, trap with xmu = 0.4 | finished 7 ns: 1785 points, 9611 iterations |
| this release, secant run | the MOS gates, gear | stalled at 2.87 ns |

The converters are the same in both.

So the first stall is dse's dummy inverter, whose output carries only its wire and swings in one
step, and the second the reference input's 1.5 ps time constant (200 Ohm into 5 fF and ref_buf's
gate), which rings under trap. With both changed the loop bench at ff did not get past its start
state: at -40 C the operating point with the hold closed failed every method, ngspice finding the
new MOS gates' inner drain nodes singular. With the MOS gates and xmu = 0.4 in place of the
1 kOhm, the bench at ff passed its start state, forced runs and preset runs at 4 ps, and its
settling run stalled at 49.9 ns, ngspice naming a node inside the PFD's up flip-flop; every run
then went again at 2.5 ps. We kept neither change. A third cause in
the PFD's kit flip-flops, a dummy load for outd that converges at -40 C, and the iq bench's
quadrature with it are the next runs to make.

