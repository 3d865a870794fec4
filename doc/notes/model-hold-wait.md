# Held vctrl still moving when the search counts

## Cause
The model bench closes the hold on the filter from either window end with bias_gen driving the
levels (schematic, model bench) and reads the time vctrl takes to cover 63% of its way. It is
279 ns at tt, 407 ns at ss and 178 ns at ff. After the search's wait of 64 reference cycles
(256 ns), 39% of the way is left at tt, 50% at ss and 26% at ff. The binary and fine counts are
not hurt, because vctrl stays held at v_mid from the bias wait on. The checks at v_lo and v_hi,
and a new search started from a locked vctrl far from v_mid, count while vctrl is still tens of
millivolts away from the level.

## Fix
The hold levels now come from class AB followers, and each level switches onto vctrl as well as
C1 (bias_gen and loop_filter). The model bench measures the 63% time as a few nanoseconds at every
corner (printed as hold_settle_ns), against the search's wait of 64 reference cycles (256 ns).
