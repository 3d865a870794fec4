# Ring, replica and tune_vi: random jitter three times the row at ss

## Cause

The model bench's noise part gives 11.73 ps rms at ss (9.63 at tt, 8.28 at ff) from 10 kHz to
100 MHz, against 4 ps (model estimate; `signoff sim` runs of the model bench at 0.15 fF, folders
build/signoff/noise2_tt, ss and ff of the worktree they ran in). The clean-clone CI run at 0.3 fF
gives 11.79, 9.59 and 8.20 ps. Almost all of it is white frequency noise on the oscillator side, which the
loop suppresses only below its 6 MHz bandwidth. In the ss run:

- The ring's own devices give 8.56 ps alone (L(1 MHz) of -74.8 dBc/Hz free-running). The loads,
  the PMOS with its 4.7 kOhm, make 58% of the ring's white noise.
- The replica's half-cell gives 6.32 ps. Its load and tail legs (Nrl, Nb3, Nfix) are the size of
  one stage's, and their current noise is copied through vbp onto all eight loads at once, with
  -18.5 GHz/V from vbp to frequency. The amplifier's input pair makes 2.4% of it.
- tune_vi gives 4.40 ps. It runs on 10 uA, so vfine carries 27 to 30 nV/rtHz from 1 to 100 MHz
  (Ndf, Ntb and Npg), about 85 nV/rtHz referred to vctrl, and vfine reaches frequency with
  4.67 GHz/V.
- nbias gives 1.97 ps. The 80 kOhm and 20 pF filter leaves 3.5 nV/rtHz at 1 MHz, and nbias moves
  the frequency by 35.8 GHz/V, 23 times Kvco.

Pump, filter resistor and vswing give under 1 ps each. A wider loop does not help much: R raised
by 1.4 takes the ss bandwidth to 7.5 MHz and the jitter only to 11.1 ps, at 45.8 deg of margin.

## Fix

Not made in the product yet. Dividing the free-running noise of the ring, the replica, tune_vi and nbias by 8 in
the ss run's curves gives 4.25 ps in the model, and by 16 gives 3.08 ps, so each needs about ten
times less noise power:

- Ring: more current and capacitance at the same frequency, since the phase noise of a ring falls
  with its power, or a quieter load than the PMOS with 4.7 kOhm.
- Replica: the half-cell and its tail several times wider at the same multiple of current, with the
  load resistor divided by it. The gain from vbp to the replica node should stay about the same,
  while the vbp pole falls with the larger Nrl gate. Neither was simulated.
- tune_vi: four times the current with a quarter of the degeneration. A what-if run of the bias
  deck and the gain run at ss, on a copy of the cells with four times the fins in tune_vi and in the
  replica's half-cell and a quarter of their resistors, gave 139 uV rms at vfine against 276 and
  51 uV at vbp against 94, with the gains unchanged. The copy is not committed.
- nbias: a filter corner several times lower than 100 kHz.

## Attempts

Three attempts are recorded. None was adopted, because none meets the row and each needs every bench
rerun. Each is a model estimate at ss. The first ran at 0.15 fF, the other two at 0.3 fF, on copies
of the cells in their own worktrees (made by scaling nfin and dividing the resistors); the copies are
not committed.

| attempt | change | rj at ss | ring, replica, tune_vi, nbias alone (ps) | run |
|---|---|---|---|---|
| 1 | filter R times 1.4, the ss bandwidth 6 to 7.5 MHz | 11.1 ps, 45.8 deg | | model's linear part on the noise2_ss curves, 0.15 fF |
| 2 | tune_vi and the replica's half-cell and tail four times wider, their resistors a quarter | 9.73 ps | 8.55, 3.34, 2.32, 1.98 | `signoff sim ... model --corner ss`, 0.3 fF |
| 3 | as 2, and every delay-cell device four times wider with a quarter of the load resistor | 6.35 ps | 4.33, 3.43, 2.11, 2.05 | as 2 |

In attempt 3 the ring's L(1 MHz) falls from -74.9 to -80.8 dBc/Hz, 6 dB for four times the current,
as a ring's phase noise should. Its band plan moves up by about a tenth of a volt of vctrl at ss,
since the converters' inputs and the wire load were not scaled, and the search still locks at every N.

From the shares of attempt 3, the row needs the ring, the replica's half-cell and tune_vi at about
sixteen times the first release's width and current, and nbias filtered several times lower. By the
tail legs of delay_cell.sp (about 0.24 mA a stage in band 8), the four stages and the replica's half-cell
would then draw about 13 mW at tt, and the whole loop about 15 mW against the 20 mW row. We keep the row on the pending list until
that redesign, with the band plan, the replica loop and the filter remade around it.
