# Ring noise: check of the impulse-sensitivity method

The ring's phase noise in the model comes from its impulse sensitivity and from the noise current
that each node gets in a .noise of one delay cell held at 16 points of the cycle
(benches/ring_noise.py). This check runs the free-running ring with noise of its own and compares
the jitter it accumulates with what the sensitivity predicts for the same noise.

## How it runs

`make noise-check` runs `signoff sim signoff/lizard_quad.toml noise_check --corner tt`. The deck is
the model bench's ring deck (bias_gen, tune_vi, replica, converters, buffers and divider buffers as
load) in band 8 at vctrl 0.3813 V, the band and control voltage that the model bench's search picks
for 4.0 GHz at tt at 0.3 fF (0.3523 V at 0.15 fF).

- The bench first runs ring_phase_noise at that point: the kicks, the held .noise and the sum.
- Each of the eight stage outputs and the four tails then gets a white noise current of its own,
  a piecewise-linear source with a new Gaussian sample every 5 ps (50 a cycle) from a fixed seed.
- The one-sided density of each source is the cycle's mean of the white noise its node gets in the
  held deck, 5.28e-23 A^2/Hz for an output and 8.75e-23 A^2/Hz for a tail at tt and 0.15 fF. The common scale
  factor is 1, since the jitter is well above the runs' numerical floor without it.
- The ring runs 400 cycles at a 2 ps step with the same tolerances as the kick runs. The first 8
  cycles are left out.
- The measured figure is the rms spread of the time that k cycles take, over every start in the
  run. The prediction for the same sources is sigma^2 = a k T / (2 f0^2), with
  a = (8 <h_out^2> S_out + 4 <h_tail^2> S_tail) / (4 pi^2), where h is the measured sensitivity in
  rad/C and the means are over the cycle.
- The bench fails when the two differ by more than 3 dB at 8 cycles.

## Result

Schematic, tt, band 8. The first run is at 0.15 fF (vctrl 0.3523 V, f0 = 4.0014 GHz, predicted
a = 6.00e4 rad^2 Hz), the second at 0.3 fF (vctrl 0.3813 V, f0 = 4.0013 GHz, predicted a = 5.90e4
rad^2 Hz), each with 393 measured cycles (`signoff sim signoff/lizard_quad.toml noise_check --corner tt`,
the second with the 0.3 fF sign-off setting). The "windows" column is the number of separate stretches
of that length in the run, which sets how well the spread is known. The spread of a variance over 49
windows is about 20% (0.9 dB), and over 12 windows about 40%.

| delay (cycles) | 0.15 fF: measured / predicted (ps rms) | difference (dB) | 0.3 fF: measured / predicted (ps rms) | difference (dB) | windows |
|---|---|---|---|---|---|
| 1 | 0.645 / 0.685 | -0.52 | 0.639 / 0.678 | -0.52 | 393 |
| 2 | 0.930 / 0.968 | -0.35 | 0.922 / 0.959 | -0.35 | 196 |
| 4 | 1.306 / 1.369 | -0.41 | 1.293 / 1.357 | -0.42 | 98 |
| 8 (judged) | 1.882 / 1.936 | -0.25 | 1.859 / 1.919 | -0.27 | 49 |
| 16 | 2.663 / 2.738 | -0.24 | 2.629 / 2.713 | -0.27 | 24 |
| 32 | 3.232 / 3.872 | -1.57 | 3.183 / 3.837 | -1.62 | 12 |

At 8 cycles the measured jitter lies 0.25 and 0.27 dB below the prediction, inside the 3 dB of the
check. The noisy run at 0.3 fF took 50003 time points and 200423 Newton iterations, and the whole
bench 494 CPU seconds by the operating system's count of ngspice's time (141 s for the kicks and the
held .noise, 354 s for the noisy run). At 0.15 fF two runs of the bench gave the same figures to the
last digit printed.

## What it covers

The check covers the kicks' sensitivity, its use for every stage by symmetry and the sum of
independent sources. Its sources are stationary, so it does not check the weighting of the device
noise over the cycle, the correlation of a device's noise between two nodes, or the flicker part.
Those come from the held .noise and the standard sums, and are not checked against a transient.
