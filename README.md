# lizard-quad

lizard-quad is a 3.0 to 4.0 GHz clock generator for a system-on-chip. It is an integer-N charge-pump PLL
with a 250 MHz reference and divide ratios of 12, 14 and 16, built around a four-stage differential ring
whose stages 1 and 3 give I and Q clocks 90 degrees apart. Every analog block is a hand-written ngspice
netlist on the ASAP7 low-threshold FinFET models at 0.7 V plus or minus 5%, from -40 to 125 C. Logic in
SystemVerilog, clocked by the reference, starts the loop, searches the band, watches lock and holds I
and Q at 50% duty through a trim in each converter. doc/datasheet.md is the IP's datasheet.

```
              +-----+  up/dn  +----+ icp  +--------+ vctrl +---------+  +------------------------------+
 ref_in -buf->| PFD |-------->| CP |----->| R C1 C2|--+--->| tune_vi |->| ring: 4 x delay_cell          |
              +-----+         +----+      +--------+  |    +---------+  | replica_bias sets vbp         |
                 ^ fb (buf)      ^ icp_sel (N/2)      +-> vc_monitor    | band[3:0] switches the tail   |
                 |                                    +-- hold to v_lo, | stage 1 -> dse -> clk_buf -> clk_i, clk_ib
                 |                                        v_mid, v_hi   | stage 3 -> dse -> clk_buf -> clk_q, clk_qb
           +-----------+     +-----------+     +--------+               |
    fb_clk | div678    |<----| tspc_div2 |<----| div_buf|<-- dse (I) ----+  dse (Q) -> div_buf -> dummy tspc_div2
       +---+-----------+     +-----------+     +--------+
       |                         clk_i, clk_ib -> duty_det (I) -> duty_i_hi
       |                         clk_q, clk_qb -> duty_det (Q) -> duty_q_hi
       v          +------------------------------------------------------------+
   lq_ctrl (rtl/) | sequencer, band search, fb counter, lock detect, duty loop, |--> enable, band, div_sel,
   ref clock      | registers                                                  |    vc_hold, trims, strobe
                  +------------------------------------------------------------+
```

bias_gen feeds the pump, the ring's tails, tune_vi (through its quiet ladder tap v_tune) and the three
hold levels, each driven by a follower of its own. Each duty detector averages an output and its
complement over 20 ns or more, swaps the averages on alternate strobes and compares them in a clocked
StrongARM comparator with a 4-bit offset trim. vc_monitor compares vctrl with a divider of its own at
the window ends on every reference edge.

## Results

Every figure below comes from `signoff run` in `bash .ci/run` on a clean clone of this release at
23d7661, with an empty HOME and a fresh Python (46 minutes on 8 cores, SIGNOFF OPEN: every failure is
on the pending list, and the three planted faults were caught). Every bench ran at 0.3 fF of wire
load. The column "from" says what was simulated: the schematic (transistors with estimated wire
load), the model (the edge and linear model on parameters from block simulations at the corner), the
settle bench's stand-in oscillator and dividers around the transistor PFD, pump, filter and bias, or
the routed logic. Rows marked "our row" are the project's own; stretch rows gate nothing.

| row | limit | tt | ss | ff | worst margin | bench | from |
|---|---|---|---|---|---|---|---|
| band_low | at most 2.85 GHz | 1.76 | 1.85 | 1.65 | 1.00 GHz | osc | schematic |
| band_high | at least 4.2 GHz | 5.60 | 5.18 | 5.87 | 0.979 GHz | osc | schematic |
| band_overlap | at least 25% | 49.38 | 41.18 | 54.6 | 16.18 points | osc | schematic |
| bandwidth_low | at least 4 MHz | 7.42 | 5.87 | 8.69 | 1.87 MHz | model | model |
| bandwidth_high | at most 14 MHz | 8.15 | 6.32 | 9.81 | 4.19 MHz | model | model |
| phase_margin | at least 45 deg | 52.24 | 51.93 | 51.14 | 6.14 deg | model | model |
| window_margin | at least 20 mV | 98.71 | 64.7 | 89.51 | 44.7 mV | model | model |
| random_jitter | at most 4 ps rms at ss | 9.59 | 11.79 | 8.20 | missed by 7.79 ps | model | model (estimate) |
| lock_typical | at most 50 ps | 3.59 |  |  | 46.41 ps | lock | schematic |
| lock_typical_held | at most 2 ps | 0.07 |  |  | 1.93 ps | lock | schematic |
| lock_all | at most 50 ps | 5.90 | 5.65 | 5.06 | 44.1 ps | settle | stand-in oscillator and dividers, rest schematic |
| lock_all_held | at most 2 ps | 0.154 | 0.228 | 0.041 | 1.77 ps | settle | stand-in oscillator and dividers, rest schematic |
| lock_count | 0 cycles | 0 | 0 | 0 | met | loop | schematic |
| lock_correction | +1 | +1 | +1 | +1 | met | loop | schematic |
| reference_spur | at most -33 dBc | -92.47 | -90.15 | -81.68 | 48.68 dB | loop | schematic |
| deterministic_jitter | at most 5 ps pk-pk | 0.131 | 0.042 | 0.063 | 4.87 ps | loop | schematic |
| power | at most 20 mW at tt | 1.90 |  |  | 18.11 mW | loop | schematic |
| model_agreement | at most 20% | 11.36 | 12.2 | 10.74 | 7.8 points | loop | schematic against model |
| logic_bench | 0 failures | 0 |  |  | met | logic | cocotb around the model's tt, ss, ff sets |
| logic_cases | at least 6 | 19 |  |  | 13 cases | logic | cocotb around the model's tt, ss, ff sets |
| logic_reset | 0 unknown | 0 |  |  | met | logic | Icarus reset test |
| logic_setup_slack | at least 0 ns | 1.70 |  |  | 1.70 ns | flow | routed logic, ASAP7 slow and fast Liberty, 5% derate |
| logic_hold_slack | at least 0 ns | 0.0204 |  |  | 0.0204 ns | flow | routed logic, ASAP7 slow and fast Liberty, 5% derate |
| logic_route | 0 violations | 0 |  |  | met | flow | routed logic |
| reset_to_lock | at most 3 us (stretch) | 6.53 | 6.53 | 6.91 | missed | model | model |
| reference_spur_stretch | at most -35 dBc (stretch) | -92.47 | -90.15 | -81.68 | met | loop | schematic |
| hold_vctrl | at most 2 mV (our row) | 0.0306 | 0.252 | 0.0187 | 1.75 mV | hold | schematic |
| hold_reference | at most 0.1% (our row) | 0.00322 | 0.00243 | 0.0021 | 0.0968 points | hold | schematic |
| hold_pump_off | at most 100 mV (our row) | 0.0036 | 0.0587 | 0.0048 | 99.94 mV | hold | schematic |
| loop_window_held | at most 2 ps (our row) | 0.55 | 0.679 | 1.52 | 0.481 ps | loop | schematic |
| model_params_current | at most 1% (our row) | 0 | 0 | 0 | 1 point | model | model |

The loop bench also prints the static phase offset over its locked window, the band it chose and the
oscillator gain from its forced-vctrl runs. The model bench prints, at N = 12, 14 and 16, the band the
search picks, the locked vctrl, the bandwidth and phase margin, and how far vctrl swings past the window
ends while the loop pulls in. reset_to_lock is a stretch row: the sequence's own waits add up to more
than its 3 us, and it gates nothing.

Random jitter is a model estimate, not a noisy run. The model bench takes the ring's impulse
sensitivity (20 charge kicks through one cycle of one transient, with .noise of a delay cell held at 16
points of the cycle) and the .noise of pump, bias_gen, tune_vi and the replica, takes each to the
output through a gain measured on the ring, shapes it by the loop and integrates 10 kHz to 100 MHz at
4.0 GHz (doc/model.md). It misses its row by about three times:

| source | tt | ss | ff |
|---|---|---|---|
| ring's own devices | 41.2% (6.15 ps alone) | 52.6% (8.56) | 34.9% (4.85) |
| replica's half-cell, through vbp | 39.4% (6.02) | 28.6% (6.31) | 47.7% (5.66) |
| tune_vi, through vfine | 15.1% (3.73) | 15.1% (4.58) | 11.3% (2.76) |
| nbias | 3.5% (1.79) | 2.8% (1.99) | 5.1% (1.84) |
| vswing, pump, filter resistor | 0.8% | 0.8% | 0.9% |
| **rj, 10 kHz to 100 MHz** | **9.59 ps** | **11.79 ps** | **8.20 ps** |
| ring's L(1 MHz), free-running | -76.5 dBc/Hz | -74.9 dBc/Hz | -77.7 dBc/Hz |

Each ring stage runs on about 0.24 mA in band 8 and tune_vi on 10 uA. Three recorded attempts on
copies of the cells brought the ss figure to 6.35 ps at best, and the row needs about sixteen times
their current (doc/notes/vco-random-jitter.md). The row stays on the pending list. The noise check
(`make noise-check`, doc/noise_check.md) runs the ring with seeded white noise sized from the same
.noise and finds its accumulated jitter 0.27 dB under the prediction at 8 cycles.

The flow takes the logic through the kit's stock OpenROAD flow to a routed block of 1455 cells, 171.8
um2 of standard cells in a 274.8 um2 core, with 1.70 ns of setup slack and 20 ps of hold slack at the
kit's slow and fast Liberty with a 5% derate and no route violation (doc/flow.md).

The I and Q rows are not built in this release; signoff/pending lists them with every other part not
built yet. doc/wire_load_report.md puts every row's figure at 0.3 fF beside its figure at 0.15 fF.

## How the loop is checked

The whole transistor loop is simulated in ngspice. Every analog block is transistors on the kit's
BSIM-CMG models, and only resistors and capacitors are ideal (scaled by rscale and cscale across
corners). The reference enters through 200 Ohm with 20 ps edges, the outputs drive 10 fF each, and
every local net carries 0.3 fF of estimated wire load, twice the specification's estimate, since
nothing analog is drawn on ASAP7 and the load stands for the layout.

- **lock** (tt) finds the band and the vctrl that give exactly 4.0 GHz from forced-vctrl runs of the
  same deck (within 1 mV), presets C1 there, starts the reference 25 ps ahead of the feedback and runs
  for the linear model's settling time (at least 96 reference cycles) plus 32 measured cycles.
- **loop** (every corner) starts the same deck in lock, waits 16 cycles, measures 24 locked cycles, moves
  the reference 40 ps later and runs 24 more. It gives the count of output cycles per reference cycle,
  the sign of the correction, the spur and deterministic jitter of the locked window with the drift of
  its mean phase, and the supply power. Both duty detectors and vc_monitor are in the deck, strobed
  and chopped on the reference's timing as the logic drives them. It then starts the edge model in lock with this bench's own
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
  fresh fit differs by more than 1% from the committed parameter set of the corner. At ss, the corner
  where its row is judged, it also estimates random jitter at N = 16 from the ring's impulse
  sensitivity and the .noise of pump, bias_gen, tune_vi and the replica, each taken to frequency
  through a gain measured on the ring (doc/model.md). The bench noise_corners (`make noise-corners`)
  runs the same estimate at tt and ff.
- **iq** (every corner) runs the ring from bias_gen with both converters, clk_buf, div_buf, both
  prescalers and both duty detectors, every IP transistor given a seeded threshold offset of 15 mV over
  the square root of its fins, for seeds 1 to 16. Each seed gets its comparators' offset trims and
  residues from duty_det runs at the same instances, its own band and vctrl of 4.0 GHz, then the duty
  loop's first trim from code 8, one code at a time. The last run gives duty at half supply and
  quadrature (Q's rising edge after I's, minus 90 degrees). At tt the worst seed is trimmed at -40 C
  and tracked at 125 C.
- **trim** (every corner) steps the 16 converter trim codes in one transient at 4.0 GHz from ring-like
  inputs into clk_buf, div_buf and tspc_div2, and judges the largest step, the reach on either side of
  code 8 and monotonicity.
- **vc_monitor** (every corner) finds each alarm's trip by bisection, one strobe a run, to 0.75 mV,
  with vctrl behind the filter's R into C2 and the reference as strobe, for 16 mismatch seeds.
- **osc** (every corner) forces vctrl to 0.22 V and vdd - 0.22 V in each of the 16 bands, with bias_gen
  as the bias and the converters, buffers and divider buffer as load. It fails if the frequency drifts
  within a run or nbias or vswing moves.
- **hold** (every corner) solves the operating point with the hold open, presets C1 and C2 at either
  window end and closes the hold to v_mid, v_lo and v_hi with the reference running. It judges vctrl
  against the open level and the reference current over 24 cycles after a wait of 20, and checks that
  the pump stays off.
- **logic** runs the Icarus reset test and the cocotb bench, which closes the loop around the edge model
  with the tt, ss and ff parameter sets (doc/logic.md lists its cases).
- **flow** takes the logic through the stock OpenROAD flow on ASAP7 and times it at the kit's slow and
  fast Liberty with a 5% derate (doc/flow.md).
- Block benches (pump, pfd, div, bias, outpath, duty_det, comparator, trim_3g, trim_settling) judge no
  row, so `signoff run` skips them. They are run one corner at a time with `signoff sim` while
  designing and for the corner crossings. comparator gives each of 16 seeds' comparator offset, the
  code its offset trim ends on and the offset left there.

Every run starts from the locked loop's bias: the operating point is solved with the hold open, and
the hold closes only over the divider's power-up edges (doc/notes/loop-start-state.md). The four faults
planted in copies of the project are a pump group given twice its fins, which bandwidth_high catches at
ff, a band search that keeps the farther band, which the logic bench catches, fb_clk's period
written in ns in the flow's constraints, which logic_setup_slack catches, and two rungs of the
converter's trim ladder that take each other's bit, which trim_monotonic catches.

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, the ASAP7 kit
under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and Yosys, Icarus Verilog and
Verilator. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending, which CI prints. Both commands
first install what they use: verilator and iverilog from apt where they are missing, and the pinned
Python packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb) into the python3 that
runs them. make itself comes from apt (`apt-get install make`).

| command | what it does |
|---|---|
| `make test` | the tests: measurement code, bench helpers, loop model, parameter sets and the logic's lint |
| `make signoff` | every bench at every corner, judged against the specification's rows |

`bash .ci/run` is what CI runs: it installs make if it is missing and calls the two commands. `make lock`,
`make loop`, `make osc`, `make model`, `make settle`, `make hold`, `make logic`, `make flow`, `make iq`,
`make trim` and `make vc-monitor` run one
bench at the typical corner while designing, and `make model-params` remakes the model's committed
parameter sets. These make targets are longer runs whose results are recorded in the documents:

| command | what it does |
|---|---|
| `make signoff-0p15` | every bench again at the specification's 0.15 fF wire load (`-D wire_load=0p15`) |
| `make wire-load-report RUNS=...` | the tables of doc/wire_load_report.md from the runs at both loads |
| `make noise-corners` | the random jitter estimate at tt and ff (bench noise_corners) |
| `make noise-check` | the ring noise method against seeded white noise at tt (doc/noise_check.md) |
| `make phase-noise` | doc/plots/phase_noise.png from the newest model run at ss, or from `RUN=folder` |
| `make iq-plot` | doc/plots/iq.png from the newest iq run at tt, or from `RUN=folder` |
| `make logic-layout` | doc/plots/logic_layout.png from the newest flow run, with the klayout module of `$PYTHON_EXE` |
| `make datasheet RUNS=...` | the tables of doc/datasheet.md from signoff output folders at 0.3 fF |

## Bench time

CPU minutes on one core in the clean-clone CI run above: ngspice's own counts for the analog benches
(the benches' spice_cpu_s) and the flow's own step counts for the flow. For its first 30 minutes the
run shared the machine's 8 cores with other ngspice runs of ours. The first release's figures are at tt.

| bench | tt | ss | ff | target | minutes (time-out) | first release |
|---|---|---|---|---|---|---|
| lock | 24.0 | | | at most 30 | 75 | 45.4 |
| loop | 12.6 | 11.8 | 15.9 | at most 15 | 80 | 30.0 |
| osc | 2.9 | 2.7 | 3.3 | at most 4 | 12 | 8.0 |
| model (noise part within it) | 7.8 (3.1) | 7.4 (3.0) | 8.5 (3.2) | 9 | 34 | |
| settle | 2.7 | 2.7 | 2.8 | 8 | 10 | |
| hold | 1.7 | 1.7 | 2.1 | 2 | 7 | |
| logic | about 1 (Icarus and cocotb; it prints no CPU figure) | | | 2 | 10 | |
| flow | 2.7 | | | 6 | 10 | |
| fault pump_leg_doubled (model bench) | 9.4 | 8.9 | 11.0 | | as model | |
| fault search_keeps_farther (logic bench) | about 1 | | | | as logic | |
| fault flow_fb_clock_in_ns (flow bench) | 3.2 | | | | as flow | |

The benches sum to 114.5 CPU minutes and their reruns for the three faults to 33.5, 148.0 in all
against 150. The whole `.ci/run`, with Python, the tests and the installs, used 150.6 minutes of user
and 0.5 of system CPU by time's count. That is 1.1 minutes over 150; part of it is the contention of
its first half, and the model bench's kick runs and the loop bench's 24 step cycles are where the next
minutes would come from. The loop bench misses its 15-minute target at ff by 0.9 minutes: the 12 lead
cycles added in this release (doc/notes/loop-window-lead.md) cost about 2.4 minutes there. At 0.3 fF
the ff runs no longer stall at 4 ps. `make noise-check` (not part of CI) takes 8.2 CPU minutes with a
25-minute time-out. After this run the time-outs of hold, flow and model were raised to three times
their slowest run in it, the faults' reruns included (hold 2.1 at ff, flow 3.2 in its fault, model 11.0
in the pump fault at ff).

## Plots

doc/plots/tuning_curves.png shows the band ends over the control window at each corner (osc bench)
and doc/plots/lock_transient.png the phase error and vctrl of the lock bench's settling run at tt.
Both are generated by `make plots` from the newest run folders under build/signoff.
doc/plots/phase_noise.png shows phase noise by source at ss, open and closed loop, with each source's
share (model estimate, `make phase-noise`). doc/plots/logic_layout.png shows the routed logic
(`make logic-layout`). All four come from the clean-clone CI run above, at 0.3 fF.

## Design notes

The design's failures and fixes are kept as short notes under doc/notes/. The review of the plan and of
each release is doc/design_review.rst, the logic is described in doc/logic.md and the model in
doc/model.md. The sizing tables that device comments cite are doc/sizing.md (generated by `make sizing`).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file (ngspice subcircuits), the levels ring, vco, divider and lizard_quad, and the wire load at 0.3 and 0.15 fF |
| benches/ | bench decks and the command benches (lock and loop, model and its block measurements, noise, settle, osc, hold), the sizing sweep, measurement code, the wire-load report |
| flow/ | the logic's OpenROAD configuration, constraints, bench script and layout picture |
| model/ | edge model (edge.py), band search emulation (search.py), linear part (loop.py), parameter sets (params/, made by `make model-params`) |
| rtl/ | SystemVerilog control logic (lq_*) |
| tb/ | Icarus reset test and the cocotb bench around the edge model |
| signoff/ | configuration, the locked limits, the pending list |
| doc/ | design review, logic, model and flow descriptions, the noise check, the wire-load report, sizing tables, design notes, plots |
| tests/ | pytest tests, the inputs they read (cases) and the planted faults |
