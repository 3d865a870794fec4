# Hold bench: compared the held vctrl with the level it disturbs

## Cause

The first hold bench started vctrl at v_mid and compared the held vctrl with the v_mid node while
the hold was closed. That node is the one the hold pulls, and vctrl started where it was meant to
end, so the row could not fail: it read 0.00002 mV at tt while the same hold from 0.45 V at ff left
vctrl 19 mV off after 300 ns.

## Fix

- The bench (benches/hold.py) first solves the operating point with every hold switch open and
  takes v_lo, v_mid, v_hi and the reference current from it.
- Six runs then preset C1 and C2 at either window end (0.22 V and vdd - 0.22 V) and close the hold
  to each level at 2 ns. Only the filter's two capacitor nodes are preset, with the hold open while
  the operating point is solved, so the bias starts where the open hold leaves it.
- Row hold_vctrl takes the largest distance of vctrl from the open level over 24 reference cycles
  after a wait of 20, and row hold_reference the largest change of the reference current over the
  same cycles. Row hold_pump_off keeps the old bench's point: up and dn stay low with the reference
  running, and in one case the feedback runs far off frequency.
- The bench fails on the first release's bias_gen and loop_filter (figures below).

## Time step

With a maximum step above 10 ps the runs stopped on a time step too small a few tens of
picoseconds after a reference or hold edge, with trouble reported at ref_in. The same happened
with the first release's circuits and with gear. `chgtol=1e-16` lets the step grow to 100 ps
between edges; at 200 ps the run still stops at a reference edge near 76 ns. Each case costs about
4 ms a time point and 20 points a nanosecond.

## Figures

On the first release's bias_gen and loop_filter (the bench's two instance lines changed back to
their port lists, run once outside CI), the bench fails both rows at ff: vctrl is still 157.9 mV
from v_lo after the wait, and the reference current is 66% off. At tt the figures are 172.9 mV and
59.6%. The pump stays off in both.
