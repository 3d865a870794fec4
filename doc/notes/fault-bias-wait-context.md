# Fault bias_wait_quarter: patch context and the row that catches it

## Cause
The clean-clone CI run of the power-down change (cf23067 and the commits on it) ended SIGNOFF FAIL
in the faults check: the patch tests/faults/bias_wait_quarter.patch did not apply ("1 out of 1 hunk
FAILED"), because lq_ctrl.sv gained the parameter MIN_OFF on the line above BIAS_WAIT, which the
hunk held as context. The tests did not see it, since no test applies the fault patches.

A run of the start bench on a patched copy (`signoff sim signoff/lizard_quad.toml start`, schematic)
then showed that the row named in the fault no longer failed at tt: with C1 parked while disabled,
start_vctrl read 1.54 mV against 2, while start_frequency read 15.95% of a band step against 10
(53.1% and 54.4 mV at ss).

## Fix
The hunk was made again from the tree, with MIN_OFF as context, and the fault is judged by
start_frequency. In the clean-clone CI runs at 02b7ac8 and 70fd78a the fault failed that row at
every corner (16.5, 54.3 and 11.7% of a band step at tt, ss and ff).
