# loop and lock: preset found at one time step, run at another

## Cause

At ss the loop bench missed loop_window_held (5.73 ps) and model_agreement (24.2%) with a static
phase offset of -24.5 ps (`signoff sim` at 2b42173, schematic). The phase error left zero at the
first reference edge at about -2.5 ps a cycle and reached -28 ps after 19 cycles while vctrl fell
2.2 mV: the loop began off frequency. The forced runs that set the preset had run at the bench's
4 ps step; the settling run stalled at 4 ps (a reference edge at 12.94 ns, ngspice names the
converter's bp node) and ran again at 2.5 ps. Trapezoidal steps lengthen the ring's period: the
forced deck at vctrl 0.3654 V, run alone in ngspice at both steps, reads 4.0000 GHz at 4 ps and
4.0030 GHz at 2.5 ps (schematic). The preset was 3 MHz fast for the run that used it.

The same run had first been blamed on vc_monitor's kick on vctrl (doc/notes/vc_monitor-vctrl-kickback.md);
the 1 MOhm sense RC did not change it.

## Fix

The step is the bench's, not a run's. The first run that stalls at 4 ps moves the bench to 2.5 ps,
and the preset search, the hold compensation and the settling run all run again at 2.5 ps. The
bench prints max_step_ps. With it the loop bench at ss read a window drift of 0.70 ps, an
agreement of 2.5% and a static offset of -0.22 ps, all at 2.5 ps (`signoff sim` of the working tree
before 998582f, with the step rule and the PWL reference, schematic).

Both ss stalls, at 12.94 ns with the detectors in the deck and at 34.94 ns with pll_core, fell
exactly on a corner of the reference's PWL source, with the trapezoidal rule and with gear, and at
tstep 0.5, 2 and 4 ps alike. ngspice cuts its step to land on a source's corner and restarts there.
The reference is now a behavioural source of the same waveform, which sets no breakpoints: the run
that stalled at 34.94 ns passed it, and the loop bench at ss ran whole at 4 ps (window drift
0.55 ps, agreement 1.4%, static offset -0.62 ps, 15.6 CPU minutes, `signoff sim` at 998582f,
schematic). At ff the first forced run still stalls at 4 ps at 0.41 ns, away from any corner, and
every run of the bench takes 2.5 ps.

At ff the first forced run passes at 4 ps with chgtol=1e-17 (69 s of transient) or with chgtol=1e-16
and trtol=1 (98 s), against 32 s for the same run at 2.5 ps (the CI run's deck at 40489b9, run
alone in ngspice, schematic), so ff keeps the fallback step.
