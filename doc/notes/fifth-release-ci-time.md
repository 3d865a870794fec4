# Fifth release's redesign: the whole CI past its 120 minutes on a slow machine

## Cause

We built the fifth release's first part on a work branch: the ring, the replica's half-cell and
tune_vi at 13 times their width and current, nbias and vswing filtered at a tenth of the corner, the
loop filter at 4.0 kOhm and 22 pF, a fast start of bias_gen with a bias wait of 1280 cycles and the
start bench, and the band rows at the worst of 16 mismatch seeds. Its clean-clone CI run (commit
5b760be of that branch, 8 cores) met random_jitter at ss with 3.17 ps (model estimate), and every
binding row that finished was met (schematic and model), with band_overlap_seeds and
quadrature_sigma missed.

The run did not finish in time. That machine ran the unchanged trim bench in 81 CPU seconds
against 30 on the fourth release's, and the 13-fold ring made the whole-loop decks about a quarter
slower. signoff starts the loop bench only when the osc, model, lock and settle benches free a
core, 26 minutes into the sign-off, and the loop at ff, whose runs all take 2.5 ps, then ran for
about 93 minutes. The faults' reruns start only after the last bench, and the model bench under the
pump fault takes about 27 minutes at ss, so the whole CI would have taken about 145 minutes.

## Fix

Not made in this tree. The redesign lands once the whole CI fits: the loop at ff must leave its
2.5 ps fallback or shorten, and the model bench and its fault rerun must cost less. This tree keeps
the fourth release's circuits and takes only the time-outs at seven times each bench's CPU minutes
and the tests beside the sign-off.
