# Oscillator bench bias

## Cause
The osc bench drove the ring from an ideal 10 uA/rscale current into a unit diode and from a
resistor divider for vswing at vdd - 0.25 V. bias_gen's reference is 0.32 vdd over a resistor,
so its current is about 5% lower at ss and 5% higher at ff, and its vswing follows vdd. The
band ends of the first release therefore did not come from the bias the ring really gets.

## Fix
- bias_gen sits in the osc deck, enabled through 1 kOhm from a DC level. ibias_cp drives a
  4-fin diode as the pump's input leg does, and ibias_cmp the 1-fin diode of the top level.
- nbias and vswing are filtered at about 1.6 us, so every run starts from the operating point.
  The bench prints how far nbias and vswing move from it over the measured cycles and fails
  above 20 uV. They moved by at most 3.5 uV (ff).
- With bias_gen the lowest and highest band ends moved by -0.3% and -0.2% at tt, -1.7% and
  -1.5% at ss, and +0.3% and +0.7% at ff. At ss the lower current is largely offset by the
  smaller swing.
