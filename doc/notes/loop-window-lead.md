# Locked window still settling at 0.3 fF

## Cause
At 0.3 fF the loop bench missed our row loop_window_held at tt (2.67 ps) and ss (2.70 ps), with
ff at 1.84 ps (`signoff sim signoff/lizard_quad.toml loop --corner C`, schematic), where the second
release's CI run at 0.15 fF had given 1.14 to 1.70 ps. The run starts at zero phase
error, and the loop settles to a static offset of about -5 ps at tt and -6 ps at ss and ff. After
the fast part of that step, the rest follows the filter zero's time constant, R C1 of 119 ns or
30 reference cycles. The window opened 4 cycles after the start, so its second half still moved.
The preset added to it. The forced runs stopped once the secant step was under 1 mV, and the preset
was the last run's vctrl, so it was up to that far off.

## Fix
The preset now takes the last secant step without a run of its own, which moved it 0.4 mV at tt
and brought the drift to 1.98 ps. The locked window opens after 16 lead cycles instead of 4. In the
clean-clone CI run at 0.3 fF the drift is then 0.55, 0.68 and 1.52 ps at tt, ss and ff (loop bench,
schematic). The 12 more cycles add about 2 CPU minutes a corner, and ff took 15.9 minutes in that
run. The row's 2 ps is unchanged.
