# loop and lock: preset found at one time step, run at another

## Cause

At ss the loop bench missed loop_window_held (5.73 ps) and model_agreement (24.2%) with a static
phase offset of -24.5 ps (`signoff sim` at 2b42173, schematic). The phase error left zero at the
first reference edge at about -2.5 ps a cycle and reached -28 ps after 19 cycles while vctrl fell
2.2 mV: the loop began off frequency. The forced runs that set the preset had run at the bench's
4 ps step; the settling run stalled at 4 ps (a reference edge at 12.94 ns, ngspice names the
converter's bp node) and ran again at 2.5 ps. Trapezoidal steps lengthen the ring's period: the
same forced deck at vctrl 0.3654 V reads 4.0000 GHz at 4 ps and 4.0030 GHz at 2.5 ps. The preset
was 3 MHz fast for the run that used it.

The same run had first been blamed on vc_monitor's kick on vctrl (doc/notes/vc_monitor-vctrl-kickback.md);
the 1 MOhm sense RC did not change it.

## Fix

The step is the bench's, not a run's. The first run that stalls at 4 ps moves the bench to 2.5 ps,
and the preset search, the hold compensation and the settling run all run again at 2.5 ps. The
bench prints max_step_ps. At ss the settling run with pll_core stalls at 34.94 ns, so ss and ff
run at 2.5 ps.
