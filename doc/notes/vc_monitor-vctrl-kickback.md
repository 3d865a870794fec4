# vc_monitor: kickback on vctrl

## Cause

vc_monitor's two comparators took vctrl on their input gates straight from the loop filter. Every
reference edge strobes them, and each decision pulls charge from both inputs that the precharge
returns. The taps carried 2 pF for that kick, but vctrl had only the filter's C2. In the loop bench
with both detectors and vc_monitor in the deck (clean-clone CI run at c704124, stopped before its
end, schematic) the reference spur at tt rose from -92.5 to -56.8 dBc. At ss the locked loop's
static phase offset fell to -26.4 ps, the locked window still drifted 5.41 ps between its halves
against the 2 ps of loop_window_held, and the model's agreement was 28.6% against 20%. tt and ff kept
their rows (-2.2 and -1.6 ps of offset, drift 0.34 and 1.35 ps).

## Fix

The comparators see vctrl through 100 kOhm and 2 pF (200 ns at tt), far slower than a reference
cycle, so the kick lands on that capacitor and the loop sees only what leaks back through the
resistor. The alarm then lags vctrl by about 1 us, which the band search's alarm does not mind.
The vc_monitor bench after the change (`signoff sim` at 8ab00c6, ss) gives a trip error of 8.25 mV
against 12 and a window distance of 17.73 mV against 20.
