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

RESULTS_TABLE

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
  pump, PFD, divider, filter and hold measurements, applies the same step and compares the two responses.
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
first install what they use: make, verilator and iverilog from apt where they are missing, and the
pinned Python packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb) into the python3
that runs them.

| command | what it does |
|---|---|
| `make test` | the tests: measurement code, bench helpers, loop model, parameter sets and the logic's lint |
| `make signoff` | every bench at every corner, judged against the specification's rows |

`bash .ci/run` is what CI runs: it installs make if it is missing and calls the two commands. `make lock`,
`make loop`, `make osc`, `make model`, `make settle`, `make hold` and `make logic` run one bench at the
typical corner while designing, and `make model-params` remakes the model's committed parameter sets.

## Bench time

BENCH_TIME

## Plots

doc/plots/tuning_curves.png shows the band ends over the control window at each corner (osc bench)
and doc/plots/lock_transient.png the phase error and vctrl of the lock bench's settling run at tt.
Both are generated by `make plots` from the newest run folders under build/signoff; PLOT_RUN.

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
