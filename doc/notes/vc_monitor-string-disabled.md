# vc_monitor: the level string drew current with enable low

## Cause

vc_monitor's string Rtop, Rmid and Rbot (175 kOhm) ran from vdd to vss with no switch, so it drew
4.0 uA at tt and 3.17 uA at ss whether or not the part was enabled.

## Fix

- An NMOS of 16 fins (Nfoot) opens the string at its foot with enable low, and vc_monitor has a
  port enable, which pll_core's Xmon takes from its net enable. Both taps rise to vdd while
  disabled, so nothing floats (bias_gen's first ladder switch, doc/notes/bias-disabled-state.md),
  and the dynamic comparators draw nothing there.
- Rbot is 0.4 kOhm short, the switch's on-resistance at ss 125 C (0.46 kOhm) over rscale. vc_high's
  window margin is least at ss, and the tt figure (0.33 kOhm) would raise its level there by
  0.07 mV. The levels then sit 0.02 to 0.04 mV low at ss, up to 0.20 mV low at tt and 0.26 mV low
  at ff.

## Figures

String current, operating points of our own decks outside the repository, strobe low: enabled
4.00 uA at tt and 3.17 uA at ss 125 C; disabled 2.2 nA at tt, 36 nA at ss 125 C and 0.25 nA at
ff -40 C. After enable rises the taps are within 0.1 mV in 0.90 us at tt, 1.28 us at ss and
0.58 us at ff, inside the sequencer's 2.05 us bias wait (strobe held low in those runs).

`signoff sim signoff/lizard_quad.toml vc_monitor`, 16 seeds, before and after the switch:

| corner | trip_error_mv | window_distance_mv | ngspice runs |
|---|---|---|---|
| tt | 8.25, 8.25 | 8.23, 8.03 | 272, 272 |
| ss | 8.25, 8.25 | 19.23, 19.21 | 272, 272 |
| ff | 6.75, 6.75 | 17.74, 17.48 | 278, 272 |

Every seed's trip error is as before; the window figures move by the levels' shift alone.
