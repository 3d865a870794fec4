# lizard-quad

lizard-quad is a 3.0 to 4.0 GHz clock generator for a system-on-chip. It is an integer-N charge-pump PLL
with a 250 MHz reference and divide ratios of 12, 14 and 16, built around a four-stage differential ring
whose stages 1 and 3 give I and Q clocks 90 degrees apart. Every analog block is a hand-written ngspice
netlist on the ASAP7 low-threshold FinFET models at 0.7 V plus or minus 5%, from -40 to 125 C.

```
              +-----+  up/dn  +----+ icp  +--------+ vctrl +---------+  +------------------------------+
 ref_in -buf->| PFD |-------->| CP |----->| R C1 C2|--+--->| tune_vi |->| ring: 4 x delay_cell          |
              +-----+         +----+      +--------+  |    +---------+  | replica_bias sets vbp         |
                 ^ fb_clk        ^ icp_sel (N/2)      +-> vc_monitor    | band[3:0] switches the tail   |
                 |                                                      | stage 1 -> dse -> clk_buf -> clk_i, clk_ib
           +-----------+     +-----------+     +--------+               | stage 3 -> dse -> clk_buf -> clk_q, clk_qb
           | div678    |<----| tspc_div2 |<----| div_buf|<-- dse (I) ----+  dse (Q) -> div_buf -> dummy tspc_div2
           +-----------+     +-----------+     +--------+
```

## Results

All figures come from the schematic (transistors with estimated wire load) and were made by
`signoff sim signoff/lizard_quad.toml BENCH --corner C`, one bench at one corner, on the circuits of
this release; `signoff run` in CI repeats every one of them. Rows of the model, the settling run
at every corner, I and Q, and the logic are not built yet and stand in signoff/pending.

| row | limit | tt | ss | ff | worst margin | bench |
|---|---|---|---|---|---|---|
| band_low | at most 2.85 GHz | 1.789 | 1.915 | 1.666 | 0.94 GHz | osc |
| band_high | at least 4.2 GHz | 5.681 | 5.339 | 5.880 | 1.14 GHz | osc |
| band_overlap | at least 25% | 49.6 | 39.5 | 56.0 | 14.5 points | osc |
| lock_typical | at most 50 ps | 10.06 | | | 39.9 ps | lock |
| lock_typical_held | at most 2 ps | 0.58 | | | 1.42 ps | lock |
| lock_count | 0 cycles | 0 | 0 | 1 (missed) | missed at ff | loop |
| lock_correction | +1 | +1 | +1 | +1 | | loop |
| reference_spur | at most -33 dBc | -71.7 | -69.2 | -38.5 | 5.5 dB | loop |
| deterministic_jitter | at most 5 ps pk-pk | 0.095 | 0.101 | 2.17 | 2.83 ps | loop |
| power | at most 20 mW at tt | 1.81 | | | 18.2 mW | loop |
| hold_vctrl (our row) | at most 5 mV | 0.00002 | 0.007 | 0.00004 | 4.99 mV | hold |
| reference_spur_stretch | at most -35 dBc (stretch) | -71.7 | -69.2 | -38.5 | | loop |

The loop bench also prints the static phase offset over its 32 locked cycles (-25.9 ps at tt, -29.5 ps
at ss, -207.7 ps at ff), the band it chose and the oscillator gain it measured (2.21 GHz/V in band 8 at tt).
The lock bench settled from the preset band 8 and vctrl 0.3523 V over 96 + 32 reference cycles.
At ff the loop bench does not start in lock: its oscillator runs about 70 MHz faster than the
forced-vctrl runs found, so the loop pulls vctrl 40 mV down, drifts to -300 ps and slips one
output cycle. The ff spur and jitter above come from that run (doc/notes/loop-ff-preset.md).

| bench | CPU minutes at tt (one core), from .ci/run on a clean clone | budget | note |
|---|---|---|---|
| lock | 45.4 | 35 (limit 60) | over budget: about 660 transistors at about 6 us each per iteration and 330 time points per ns |
| loop | 30.0 | 15 | over budget, same cause; steps of 2.5 ps instead of the planned 1.25 ps |
| osc | 8.0 | 3 | over budget: 32 runs of 23 cycles at steps of 3 ps or less, which the converters need |
| whole CI | 45 wall minutes on 8 cores | 60 | SIGNOFF OPEN: every failure is on the pending list |

The loop is also closed with the behavioural oscillator and divider of benches/behavioural.sp
(fitted to band 8 at tt) around the transistor PFD, pump, filter and bias, as bench behavioural.
It settles from 25 ps to a static offset of -11.1 ps at tt (-12.2 ps at ss, -9.6 ps at ff), with
the phase moving by less than 0.1 ps over the last 16 cycles. These figures are printed, not
judged; the settle bench of the next release fits the stand-in at each corner.

## How the loop is checked

The whole transistor loop is simulated in ngspice. Every analog block is transistors on the kit's
BSIM-CMG models, and only resistors and capacitors are ideal (scaled by rscale and cscale across
corners). The reference enters through 200 Ohm with 20 ps edges, the outputs drive 10 fF each, and
every local net carries 0.15 fF of estimated wire load.

- **lock** (tt only) finds the band and the vctrl that give exactly 4.0 GHz from forced-vctrl
  runs of the same deck (within 0.5 mV), presets the filter there, starts the reference 25 ps ahead
  of the feedback, runs for the settling time of the linear model (at least 96 reference cycles)
  plus 32 cycles, and measures the phase error at the PFD's inputs over the last 32.
- **loop** (every corner) starts the same deck in lock, runs 32 locked cycles, moves the reference
  40 ps later and runs 32 more. It gives the count of output cycles per reference cycle, the sign
  of the correction, the reference spur and deterministic jitter from the output's edge times over
  the locked cycles, and the supply power.
- **osc** (every corner) forces vctrl to 0.22 V and vdd - 0.22 V in each of the 16 bands with the
  converters, buffers and divider buffer as load.
- **hold** (every corner) holds vctrl at v_mid with the reference running and the feedback far off
  frequency; the pump must stay off.
- Block benches (pump, pfd, div, bias, outpath) and the behavioural loop judge no row, so `signoff run`
  skips them. They are run one corner at a time with `signoff sim` while designing and for the
  corner crossings.

Random jitter is not simulated in this release, and no figure here is random jitter. The edge
model, band search logic, duty correction and the settling run at every corner come in later
releases; signoff/pending lists them.

## Plots

doc/plots/tuning_curves.png shows the band ends over the control window at each corner (osc bench)
and doc/plots/lock_transient.png the phase error and vctrl of the lock bench's settling run at tt.
Both are generated by `make plots` from the newest run folders under build/signoff.

## Design notes

The design's failures and fixes are kept as short notes under doc/notes/. The review of the plan is
doc/design_review.rst, and the sizing tables that device comments cite are doc/sizing.md
(generated by `make sizing`).

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, the ASAP7 kit under
`$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest. Only a verdict of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints.

On a fresh machine:

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop settling at 4.0 GHz at the typical corner, printing its figures |
| `make test` | the tests (measurement code and loop model) |
| `make signoff` | every bench at every corner, judged against the specification's rows |
| `bash .ci/run` | what CI runs: installs the Python packages, runs the tests, then the whole sign-off |

`make osc`, `make loop` and `make pump` run one bench at the typical corner while designing.

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file (ngspice subcircuits), the levels ring, vco, divider and lizard_quad, and the wire load |
| benches/ | bench decks and the command benches (osc, loop), the sizing sweep, measurement code, behavioural stand-ins |
| model/ | Python loop model |
| signoff/ | configuration, the locked limits, the pending list |
| doc/ | sizing tables, design review, design notes, plots |
| tests/ | pytest tests and the inputs they read |
