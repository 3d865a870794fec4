# vc_monitor: kickback on vctrl

## Cause

vc_monitor's two comparators took vctrl on their input gates straight from the loop filter. Every
reference edge strobes them, and each decision pulls charge from both inputs that the precharge
returns. The taps carried 2 pF for that kick, but vctrl had only the filter's C2. In the loop bench
with both detectors and vc_monitor in the deck (clean-clone CI run at c704124, stopped before its
end, schematic) the reference spur at tt rose from -92.5 to -56.8 dBc. At ss the locked loop's
static phase offset fell to -26.4 ps, the locked window still drifted 5.41 ps between its halves
against the 2 ps of loop_window_held, and the model's agreement was 28.6% against 20%. tt and ff kept
their rows (-2.2 and -1.6 ps of offset, drift 0.34 and 1.35 ps). We read the ss figures as the kick
too; they were not. With the sense RC below, the loop bench at ss read -24.5 ps, 5.73 ps and 24.2%
(`signoff sim` at 2b42173, schematic), and the cause was the loop bench's time step
(doc/notes/loop-preset-step.md).

## Fix

The comparators see vctrl through an RC far slower than a reference cycle, so the kick lands on
its capacitor and the loop sees only what leaks back through the resistor.

- First, 100 kOhm and 2 pF (CI run at 8ab00c6). The 2 pF behind 100 kOhm sat across C2 at the
  loop's crossover and changed the filter: the loop bench at tt read a spur of -72.5 dBc, a static
  offset of +6.5 ps and a window drift of 2.64 ps against the 2 ps of loop_window_held.
- Now 1 MOhm and 1 pF (1 us at tt), far above C2's 11 kOhm at the crossover. The alarm lags vctrl
  by about 5 us, which the band search's alarm does not mind. The vc_monitor bench (`signoff sim` at
  2b42173) gives trip errors of 8.25, 8.25 and 6.75 mV against 12 and window distances
  of 8.23, 19.23 and 17.74 mV against 20 at tt, ss and ff.
