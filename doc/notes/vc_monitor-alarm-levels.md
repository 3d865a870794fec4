# vc_monitor: alarm levels move with bias_gen's mismatch

## Cause

The vc_monitor bench mismatches bias_gen with the comparators. With nominal devices v_lo is
0.2246 V and v_hi 0.4762 V at tt. Over the 16 seeds v_lo spans 0.196 to 0.252 V (17 mV sigma)
and v_hi 0.462 to 0.495 V (10 mV sigma): these are the offsets of the followers that drive the
hold levels, whose input pairs have 8 fins and whose loads have 2. The comparators themselves
trip within 7.7 mV of the level each seed gives them, so row vc_monitor_trip holds, but the
alarm at seed 13 sits 34 mV inside the window and row vc_monitor_window (20 mV) fails at tt.
The same followers set the held vctrl of the band search, which the hold bench and the model
take at nominal devices.

## Fix

None in vc_monitor: the levels are bias_gen's, and the follower offsets need larger input and
load devices there. The row stays on the pending list with its figures.
