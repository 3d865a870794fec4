# Band search: end check counted before the held level settles

## Cause

The search waits HOLD_WAIT = 64 reference cycles (256 ns) after a change of hold level, 68 with
the handover cycles. The model's parameter sets give the hold level a settling time constant of
279 ns at tt, 406 ns at ss and 178 ns at ff. When the search ends at band 15 and moves the hold
from v_mid to v_hi for the end check, vctrl is still at 0.389 V when counting starts at ss
(v_hi is 0.453 V), and the counted frequency is 1.08% below that of the settled level (0.80% at
tt, 0.36% at ff). That is about two thirds of one count in 64.

A first version of the window-end case in the logic bench put a band-15 target 4 mV below v_hi at
ss, and the search raised cal_fail. The target lay a tenth of a count from the decision even with
the level settled, so that case was marginal by construction, and the settling made the miss
certain.

## Fix
The case takes the correct lock farthest from v_mid instead (half a band step off v_mid at ss). A
target within about 1.5% of band 0 at v_lo or band 15 at v_hi can be judged either way by a
64-cycle count. The hold levels now have followers of their own, and the model bench measures the
hold's 63% time as a few nanoseconds at every corner, so HOLD_WAIT = 64 covers the settling.
