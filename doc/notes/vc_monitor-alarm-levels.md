# vc_monitor: alarm levels move with bias_gen's mismatch

## Cause

vc_monitor compared vctrl with bias_gen's v_lo and v_hi. With nominal devices v_lo is 0.2246 V
and v_hi 0.4762 V at tt. Over the 16 seeds v_lo spans 0.196 to 0.252 V (17 mV sigma) and v_hi
0.462 to 0.495 V (10 mV sigma). These are the offsets of the followers that drive the hold
levels, whose input pairs have 8 fins and whose loads have 2. The comparators themselves
tripped within 7.8 mV of the level each seed gave them, so row vc_monitor_trip held, but the
alarm at seed 13 sat 34 mV inside the window and row vc_monitor_window (20 mV) failed at every
corner: 34.2, 35.0 and 44.5 mV.

## Fix

vc_monitor takes its levels from a divider of vdd of its own, 55, 65 and 55 kOhm (2.8 uW at
0.7 V), with the same 2 pF on each tap against kickback. Ideal resistors carry no mismatch, so
the levels are 11/35 and 24/35 of vdd at every seed. These fractions put the levels nearest
0.22 V and vdd - 0.22 V over 0.665 to 0.735 V. The level sits on the window end at 0.7 V and
11 mV off it at either end of the supply (0.209 V and 0.456 V at ss, 0.231 V and 0.504 V at
ff). The band search's hold levels stay bias_gen's, since the loop filter switches C1 onto them.
vc_monitor's ports are now `vctrl strobe vc_low vc_high vdd vss`.

Attempt 1, `signoff sim signoff/lizard_quad.toml vc_monitor --corner X`, 16 seeds, each trip
within 0.75 mV of its figure (0.8 mV where a retry moved a probe):

| corner | trip_error_mv | window_distance_mv | worst seed and crossing | spice_cpu_s |
|---|---|---|---|---|
| tt | 6.75 | 6.73 | seed 16, vc_low | 71.2 |
| ss | 6.75 | 17.73 | seeds 2, 3, 12 and 16, vc_high | 67.0 |
| ff | 6.75 | 17.74 | seed 16, vc_low | 82.7 |

Both rows are met at every corner. At ss and ff the window row keeps only 2 to 3 mV of margin,
since the supply moves the level 11 mV and the comparator's own offset adds up to 6.75 mV.
A level that does not follow vdd would need a reference of its own, and any transistor in it
brings back a mismatched offset.
