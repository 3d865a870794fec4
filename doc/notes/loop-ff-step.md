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
