# lizard-quad

lizard-quad is a 3.0 to 4.0 GHz clock generator for a system-on-chip. It is an integer-N charge-pump PLL
with a 250 MHz reference and divide ratios of 12, 14 and 16, built around a four-stage differential ring
whose stages 1 and 3 give I and Q clocks 90 degrees apart. Every analog block is a hand-written ngspice
netlist on the ASAP7 low-threshold FinFET models at 0.7 V plus or minus 5%, from -40 to 125 C. Logic in
SystemVerilog, clocked by the reference, starts the loop, searches the band and watches lock.

```
              +-----+  up/dn  +----+ icp  +--------+ vctrl +---------+  +------------------------------+
 ref_in -buf->| PFD |-------->| CP |----->| R C1 C2|--+--->| tune_vi |->| ring: 4 x delay_cell          |
              +-----+         +----+      +--------+  |    +---------+  | replica_bias sets vbp         |
                 ^ fb (buf)      ^ icp_sel (N/2)      |       ^ v_tune  | band[3:0] switches the tail   |
                 |                                    +-- hold to v_lo, | stage 1 -> dse -> clk_buf -> clk_i, clk_ib
                 |                                        v_mid, v_hi   | stage 3 -> dse -> clk_buf -> clk_q, clk_qb
           +-----------+     +-----------+     +--------+               |
    fb_clk | div678    |<----| tspc_div2 |<----| div_buf|<-- dse (I) ----+  dse (Q) -> div_buf -> dummy tspc_div2
       +---+-----------+     +-----------+     +--------+
       |
       v          +------------------------------------------------------------+
   lq_ctrl (rtl/) | sequencer, band search, fb counter, lock detect, registers  |--> enable, band, div_sel,
   ref clock      +------------------------------------------------------------+    vc_hold, trims
```

bias_gen feeds the pump, the ring's tails, tune_vi (through its quiet ladder tap v_tune) and the three
hold levels, each driven by a follower of its own.

## Results

Every figure below comes from `signoff run` in `bash .ci/run` on a clean clone of this release, with
an empty HOME and a fresh Python (31 minutes on 8 cores, SIGNOFF OPEN: every failure is on the pending
list). The column "from" says what was simulated: the schematic (transistors with estimated wire
load), the model (the edge and linear model on parameters from block simulations at the corner), or
the settle bench's stand-in oscillator and dividers around the transistor PFD, pump, filter and bias.
Rows marked "our row" are the project's own; stretch rows gate nothing.

| row | limit | tt | ss | ff | worst margin | bench | from |
|---|---|---|---|---|---|---|---|
| band_low | at most 2.85 GHz | 1.78 | 1.88 | 1.67 | 0.968 GHz | osc | schematic |
| band_high | at least 4.2 GHz | 5.67 | 5.26 | 5.92 | 1.06 GHz | osc | schematic |
| band_overlap | at least 25% | 49.63 | 41.45 | 54.83 | 16.45 points | osc | schematic |
| bandwidth_low | at least 4 MHz | 7.44 | 5.95 | 8.91 | 1.95 MHz | model | model |
| bandwidth_high | at most 14 MHz | 8.2 | 6.58 | 9.72 | 4.28 MHz | model | model |
| phase_margin | at least 45 deg | 52.21 | 51.62 | 51.25 | 6.25 deg | model | model |
| window_margin | at least 20 mV | 93.59 | 51.49 | 89.66 | 31.49 mV | model | model |
| lock_typical | at most 50 ps | 2.73 |  |  | 47.27 ps | lock | schematic |
| lock_typical_held | at most 2 ps | 0.202 |  |  | 1.8 ps | lock | schematic |
| lock_all | at most 50 ps | 4.87 | 4.58 | 4.44 | 45.13 ps | settle | stand-in oscillator and dividers, rest schematic |
| lock_all_held | at most 2 ps | 0.152 | 0.189 | 0.034 | 1.81 ps | settle | stand-in oscillator and dividers, rest schematic |
| lock_count | 0 cycles | 0 | 0 | 0 | met | loop | schematic |
| lock_correction | +1 | +1 | +1 | +1 | met | loop | schematic |
| reference_spur | at most -33 dBc | -98.73 | -82.65 | -83.88 | 49.65 dB | loop | schematic |
| deterministic_jitter | at most 5 ps pk-pk | 0.052 | 0.064 | 0.019 | 4.94 ps | loop | schematic |
| power | at most 20 mW at tt | 1.86 |  |  | 18.14 mW | loop | schematic |
| model_agreement | at most 20% | 10.02 | 2.57 | 7.45 | 9.98 points | loop | schematic against model |
| logic_bench | 0 failures | 0 |  |  | met | logic | cocotb around the model's tt, ss, ff sets |
| logic_cases | at least 6 | 19 |  |  | 13 cases | logic | cocotb around the model's tt, ss, ff sets |
| logic_reset | 0 unknown | 0 |  |  | met | logic | Icarus reset test |
| reset_to_lock | at most 3 us (stretch) | 6.53 | 6.53 | 7.17 | missed | model | model |
| reference_spur_stretch | at most -35 dBc (stretch) | -98.73 | -82.65 | -83.88 | met | loop | schematic |
| hold_vctrl | at most 2 mV (our row) | 0.0306 | 0.259 | 0.0187 | 1.74 mV | hold | schematic |
| hold_reference | at most 0.1% (our row) | 0.00322 | 0.00243 | 0.0021 | 0.0968 points | hold | schematic |
| hold_pump_off | at most 100 mV (our row) | 0.00473 | 0.0602 | 0.00561 | 99.94 mV | hold | schematic |
| loop_window_held | at most 2 ps (our row) | 1.5 | 1.14 | 1.7 | 0.301 ps | loop | schematic |
| model_params_current | at most 1% (our row) | 0 | 0 | 0 | 1 point | model | model |

The loop bench also prints the static phase offset over its locked window, the band it chose and the
oscillator gain from its forced-vctrl runs. The model bench prints, at N = 12, 14 and 16, the band the
search picks, the locked vctrl, the bandwidth and phase margin, and how far vctrl swings past the window
ends while the loop pulls in. reset_to_lock is a stretch row: the sequence's own waits add up to more
than its 3 us, and it gates nothing.

Random jitter, the I and Q rows and the logic's flow are not built in this release; signoff/pending
lists them with every other part not built yet. No figure here is random jitter.

## How the loop is checked

The whole transistor loop is simulated in ngspice. Every analog block is transistors on the kit's
BSIM-CMG models, and only resistors and capacitors are ideal (scaled by rscale and cscale across
corners). The reference enters through 200 Ohm with 20 ps edges, the outputs drive 10 fF each, and
every local net carries 0.15 fF of estimated wire load.

- **lock** (tt) finds the band and the vctrl that give exactly 4.0 GHz from forced-vctrl runs of the
  same deck (within 1 mV), presets C1 there, starts the reference 25 ps ahead of the feedback and runs
  for the linear model's settling time (at least 96 reference cycles) plus 32 measured cycles.
- **loop** (every corner) starts the same deck in lock, waits 4 cycles, measures 24 locked cycles, moves
  the reference 40 ps later and runs 24 more. It gives the count of output cycles per reference cycle,
  the sign of the correction, the spur and deterministic jitter of the locked window with the drift of
  its mean phase, and the supply power. It then starts the edge model in lock with this bench's own
  pump, PFD, divider, filter and hold measurements and the committed band table, whose locked band is
  moved to give 4.0 GHz at the forced runs' vctrl, applies the same step and compares the responses.
- **settle** (every corner) closes the loop around the transistor PFD, pump, filter, bias and tune_vi
  with a stand-in oscillator and dividers fitted at the corner (the ring with bias_gen and its loads at
  the band for 4.0 GHz, a vctrl step for the replica lag, a short run of tspc_div2 and div678). The
  stand-in makes only the feedback edges, through 200 Ohm with 20 ps edges. From a 50 ps phase error it
  runs for the model's settling time plus 32 measured cycles.
- **model** (every corner) measures the blocks through the corner's netlist (pump currents over vctrl at
  each N, the PFD's both-high width, the 16 bands at five vctrl points, the replica pole, the divider
  delay, the hold levels and their settling), runs the logic's band search and lock on the edge model,
  and gives bandwidth, phase margin and window margin at the band picked at each N. It fails when its
  fresh fit differs by more than 1% from the committed parameter set of the corner.
- **osc** (every corner) forces vctrl to 0.22 V and vdd - 0.22 V in each of the 16 bands, with bias_gen
  as the bias and the converters, buffers and divider buffer as load. It fails if the frequency drifts
  within a run or nbias or vswing moves.
- **hold** (every corner) solves the operating point with the hold open, presets C1 and C2 at either
  window end and closes the hold to v_mid, v_lo and v_hi with the reference running. It judges vctrl
  against the open level and the reference current over 24 cycles after a wait of 20, and checks that
  the pump stays off.
- **logic** runs the Icarus reset test and the cocotb bench, which closes the loop around the edge model
  with the tt, ss and ff parameter sets (doc/logic.md lists its cases).
- Block benches (pump, pfd, div, bias, outpath) judge no row, so `signoff run` skips them. They are run
  one corner at a time with `signoff sim` while designing and for the corner crossings.

Every run starts from the locked loop's bias: the operating point is solved with the hold open, and
the hold closes only over the divider's power-up edges (doc/notes/loop-start-state.md). The two faults
planted in copies of the project are a pump group given twice its fins, which bandwidth_high catches at
ff, and a band search that keeps the farther band, which the logic bench catches.

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, the ASAP7 kit
under `$PDK_ROOT`, Icarus Verilog and Verilator. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending, which CI prints. Both commands
first install what they use: verilator and iverilog from apt where they are missing, and the pinned
Python packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb) into the python3 that
runs them. make itself comes from apt (`apt-get install make`).

| command | what it does |
|---|---|
| `make test` | the tests: measurement code, bench helpers, loop model, parameter sets and the logic's lint |
| `make signoff` | every bench at every corner, judged against the specification's rows |

`bash .ci/run` is what CI runs: it installs make if it is missing and calls the two commands. `make lock`,
`make loop`, `make osc`, `make model`, `make settle`, `make hold` and `make logic` run one bench at the
typical corner while designing, and `make model-params` remakes the model's committed parameter sets.

## Bench time

CPU minutes on one core, from ngspice's own counts (the benches' spice_cpu_s) in the clean-clone CI
run above, which shared 8 cores with other work at its start. The first release's figures are at tt.

| bench | tt | ss | ff | target | minutes (time-out) | first release |
|---|---|---|---|---|---|---|
| lock | 23.9 | | | at most 30 | 75 | 45.4 |
| loop | 11.1 | 9.5 | 17.1 | at most 15 | 80 | 30.0 |
| osc | 3.0 | 2.9 | 3.4 | at most 4 | 12 | 8.0 |
| model | 4.7 | 4.5 | 5.3 | 6 | 18 | |
| settle | 2.7 | 2.4 | 2.5 | 8 | 10 | |
| hold | 1.6 | 1.4 | 1.8 | 2 | 6 | |
| logic | 1.1 (`signoff sim`, Icarus and cocotb; it prints no CPU figure) | | | 2 | 10 | |
| fault pump_leg_doubled (model bench) | 4.7 | 4.6 | 5.7 | | as model | |

The benches' ngspice time sums to 112.5 CPU minutes with the pump fault's reruns, and the whole
`.ci/run` used 116.8 minutes of user CPU (time's count), against 150. The loop bench misses its
15-minute target at ff: every run there stalls at 4 ps as the ring's first edges reach the converters
and the divider, and the whole loop run stalls at 3 ps after 28 ns, so ff runs once more at 2.5 ps
(doc/notes/loop-time-step.md). In the first of the two clean-clone runs, on a quieter machine, lock took
20.4 and loop 9.4 (tt) and 8.1 (ss) CPU minutes.

## Plots

doc/plots/tuning_curves.png shows the band ends over the control window at each corner (osc bench)
and doc/plots/lock_transient.png the phase error and vctrl of the lock bench's settling run at tt.
Both are generated by `make plots` from the newest run folders under build/signoff; the committed ones
come from the clean-clone CI run above.

## Design notes

The design's failures and fixes are kept as short notes under doc/notes/. The review of the plan and of
each release is doc/design_review.rst, the logic is described in doc/logic.md and the model in
doc/model.md. The sizing tables that device comments cite are doc/sizing.md (generated by `make sizing`).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file (ngspice subcircuits), the levels ring, vco, divider and lizard_quad, and the wire load |
| benches/ | bench decks and the command benches (lock and loop, model and its block measurements, settle, osc, hold), the sizing sweep, measurement code |
| model/ | edge model (edge.py), band search emulation (search.py), linear part (loop.py), parameter sets (params/, made by `make model-params`) |
| rtl/ | SystemVerilog control logic (lq_*) |
| tb/ | Icarus reset test and the cocotb bench around the edge model |
| signoff/ | configuration, the locked limits, the pending list |
| doc/ | design review, logic and model descriptions, sizing tables, design notes, plots |
| tests/ | pytest tests, the inputs they read (cases) and the planted faults |
