# iq bench: operating points of mismatched seeds

## Cause
With every device mismatched, the operating point of the iq deck (ring, converters with their
latches, two prescalers with dynamic nodes, bias_gen) took over 1400 Newton iterations for most
seeds, through failed gmin stepping and then source stepping, about 1.5 s of a 2 s start (the
bench's first deck, with RC loads standing in for the detectors). For
seed 12 at tt in band 6 (vctrl 0.300 V) it failed outright with the first guess from the nominal
deck, and succeeded without it. Guided by the nominal guess on the latches alone it converged, on
the bias nodes alone it failed. The same seed in band 8 converged either way.

## Fix
The bench solves the nominal deck's operating point once per corner and temperature and gives it
to every seed as .nodeset; the seeds' operating points then take under 20 iterations. A start whose
operating point fails is run again without the guess, and then, as in the loop bench, from an
operating point with a tenfold rshunt whose ring, latch and prescaler nodes are set as initial
conditions while the run's own operating point solves the bias. Later runs of a seed carry the
state of the run before them, with the bias solved again where band or vctrl moved.
