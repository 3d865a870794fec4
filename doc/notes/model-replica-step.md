# Replica lag from the vctrl step at ss

## Cause
The model bench fits the ring's frequency before a 20 mV vctrl step and from 1.5 ns after it,
and reads the replica lag from the offset between the two phase lines. At tt the frequency has
settled within 1 ns (lag 0.47 ns). At ss the replica loop is slower: the frequency still moved
by 0.1% between 1.5 and 4 ns, and the fit gave a lag of 1.03 ns and a local gain of
1.44 GHz/V, where the band curve gives 1.55 GHz/V.

## Fix
The fit now starts 4 ns after the step. Refitting one ss record from 1.5, 2.5, 4 and 6 ns after
the step gave 1.13, 1.18, 1.20 and 1.20 ns, and the gain 1.554 GHz/V against 1.545 GHz/V from the
band curve. The lag is taken at N = 16 in the band the search picks and is used as the replica
pole in the model's linear part and in the edge model.
