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

Every figure below comes from the clean-clone CI run at dd10d92 (`bash .ci/run`, empty HOME, the
machine's 8 cores), which ended SIGNOFF OPEN after 57 minutes: every row is met but random_jitter,
which stays on the pending list, each of the six faults failed its row on a patched copy, and the 518
tests passed. The clean-clone CI run at bffb3b1, whose circuits, benches and logic are those of
dd10d92, ended the same way after 118 minutes on a machine about 2.1 times slower, and gave every
figure of the datasheet's electrical characteristics unchanged (bench time below). This tree has the
power-down and the start from any state (design review cases 41 to 44), the ring's tail legs stacked
two devices deep (doc/notes/vco-stacked-tail-legs.md), and band legs of 7, 14, 28 and 56 fins a stacked
device, so that band 15 reaches 4.2 GHz with fast devices and slow passives (design review case 45,
doc/notes/vco-band-range-slow-passives.md). The rows band_high_slow_passives, band_low_slow_passives
and band_overlap_slow_passives hold that case: their ff column is the worst of four osc runs with every
resistor and capacitor at 1.2 times nominal, at 0.665 and 0.735 V and at -40 and 125 C.

Against the CI run at 02b7ac8, before the larger band legs, the model's search now picks band 7 at
0.397 V for 4.0 GHz at tt, where it picked band 9 at 0.298 V, and the loop bench locks there. Three
margins shrank by more than a tenth of their row: band_overlap (40.63 to 30.50% at ss), lock_all
(5.63 to 12.42 ps at ss) and lock_all_held (0.241 to 1.298 ps at ss). loop_window_held, lock_typical_held,
model_agreement and window_margin gained margin, and the model's jitter estimate at ss moved from
11.99 to 11.70 ps. The fifth release's redesign is not in this tree (signoff/pending lists its
parts). Every bench ran at 0.3 fF of wire load. The column "from" says
what was simulated: the schematic (transistors with estimated wire load), the model (the edge and
linear model on parameters from block simulations at the corner), the settle bench's stand-in
oscillator and dividers around the transistor PFD, pump, filter and bias, or the routed logic. The
rows from loop_window_held on are the project's own; stretch rows gate nothing.

| row | limit | tt | ss | ff | worst margin | bench | from |
|---|---|---|---|---|---|---|---|
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 cycles | loop | schematic |
| lock_correction | at least 1 | 1 | 1 | 1 | 0 | loop | schematic |
| reference_spur | at most -33 dBc | -82.74 | -90.81 | -87.27 | 49.7 dBc | loop | schematic |
| reference_spur_stretch | at most -35 dBc (stretch) | -82.74 | -90.81 | -87.27 | 47.7 dBc | loop | schematic |
| deterministic_jitter | at most 5 ps pk-pk | 0.11 | 0.099 | 0.02 | 4.89 ps pk-pk | loop | schematic |
| power | at most 20 mW | 1.748 |  |  | 18.3 mW | loop | schematic |
| model_agreement | at most 20 % | 3.18 | 3.2 | 8.59 | 11.4 % | loop | schematic |
| lock_typical | at most 50 ps | 1.141 |  |  | 48.9 ps | lock | schematic |
| lock_typical_held | at most 2 ps | 0.33 |  |  | 1.67 ps | lock | schematic |
| duty_trimmed | at most 1.5 % | 0.804 | 0.833 | 0.695 | 0.667 % | iq | schematic, 16 mismatch seeds |
| duty_untrimmed | printed only (stretch) | 2.31 | 2.568 | 2.132 |  | iq | schematic, 16 mismatch seeds |
| quadrature | at most 5 deg | 4.553 | 3.318 | 2.391 | 0.447 deg | iq | schematic, 16 mismatch seeds |
| bandwidth_low | at least 4 MHz | 7.324 | 5.946 | 9.057 | 1.95 MHz | model | model |
| bandwidth_high | at most 14 MHz | 7.652 | 6.427 | 9.722 | 4.28 MHz | model | model |
| phase_margin | at least 45 deg | 52.48 | 51.74 | 51.25 | 6.25 deg | model | model |
| window_margin | at least 20 mV | 66.23 | 91.24 | 86.92 | 46.2 mV | model | model |
| random_jitter | at most 4 ps rms |  | 11.7 |  | missed by 7.7 ps rms | model | model |
| reset_to_lock | at most 3 us (stretch) | 8.62 | 8.78 | 9.42 | missed by 6.42 us | model | model |
| lock_all | at most 50 ps | 6.721 | 12.42 | 5.549 | 37.6 ps | settle | stand-in oscillator and dividers, rest schematic |
| lock_all_held | at most 2 ps | 0.13 | 1.298 | 0.008 | 0.702 ps | settle | stand-in oscillator and dividers, rest schematic |
| band_low | at most 2.85 GHz | 1.688 | 1.815 | 1.541 | 1.04 GHz | osc | schematic |
| band_high | at least 4.2 GHz | 6.003 | 5.552 | 6.221 | 1.35 GHz | osc | schematic |
| band_overlap | at least 25 % | 41.64 | 30.5 | 48.64 | 5.5 % | osc | schematic |
| logic_bench | at most 0 | 0 |  |  | 0 | logic | cocotb and Icarus benches |
| logic_cases | at least 6 | 28 |  |  | 22 | logic | cocotb and Icarus benches |
| logic_reset | at most 0 | 0 |  |  | 0 | logic | cocotb and Icarus benches |
| logic_setup_slack | at least 0 ns | 1.699 |  |  | 1.7 ns | flow | routed logic |
| logic_hold_slack | at least 0 ns | 0.02015 |  |  | 0.0202 ns | flow | routed logic |
| logic_route | at most 0 | 0 |  |  | 0 | flow | routed logic |
| loop_window_held | at most 2 ps | 0.299 | 0.592 | 0.638 | 1.36 ps | loop | schematic |
| band_high_slow_passives | at least 4.2 GHz |  |  | 4.351 | 0.151 GHz | osc | schematic |
| band_low_slow_passives | at most 2.85 GHz |  |  | 1.342 | 1.51 GHz | osc | schematic |
| band_overlap_slow_passives | at least 25 % |  |  | 30.9 | 5.9 % | osc | schematic |
| start_frequency | at most 10 % of a band step | 1.64 | 2.41 | 1.06 | 7.59 % of a band step | start | schematic |
| start_vctrl | at most 2 mV | 0.059 | 0.156 | 0.116 | 1.84 mV | start | schematic |
| disabled_current | at most 50 uA | 19.43 |  |  | 30.6 uA | disabled | schematic |
| disabled_edges | at most 0 edges | 0 | 0 | 0 | 0 edges | disabled | schematic |
| vc_monitor_trip | at most 12 mV | 8.25 | 8.25 | 6.75 | 3.75 mV | vc_monitor | schematic, 16 mismatch seeds |
| vc_monitor_window | at most 20 mV | 8.03 | 19.21 | 17.48 | 0.79 mV | vc_monitor | schematic, 16 mismatch seeds |
| hold_vctrl | at most 2 mV | 0.0307 | 0.2627 | 0.01869 | 1.74 mV | hold | schematic |
| hold_reference | at most 0.1 % | 0.003271 | 0.002466 | 0.002125 | 0.0967 % | hold | schematic |
| hold_pump_off | at most 100 mV | 0.003599 | 0.05867 | 0.004798 | 99.9 mV | hold | schematic |
| model_params_current | at most 1 % | 0 | 0 | 0 | 1 % | model | model |
| pump_params_current | at most 1 % | 0 | 0 | 0 | 1 % | pump_params | schematic |
| trim_step_max | at most 0.7 % | 0.5647 | 0.5611 | 0.5917 | 0.108 % | trim | schematic |
| trim_reach_low | at least 2.5 % | 4.461 | 4.314 | 4.673 | 1.81 % | trim | schematic |
| trim_reach_high | at least 2.5 % | 3.896 | 3.727 | 4.098 | 1.23 % | trim | schematic |
| trim_monotonic | at most 0 steps | 0 | 0 | 0 | 0 steps | trim | schematic |

The loop bench's power at tt leaves out the duty detectors' comparators, which its deck does not
hold (design review, changes made during design); they are strobed once in 16 ns.

The loop bench also prints the static phase offset over its locked window, the band it chose and the
oscillator gain from its forced-vctrl runs. The model bench prints, at N = 12, 14 and 16, the band the
search picks, the locked vctrl, the bandwidth and phase margin, and how far vctrl swings past the window
ends while the loop pulls in. reset_to_lock is a stretch row: the sequence's own waits add up to more
than its 3 us, and it gates nothing.

Random jitter is a model estimate, not a noisy run. The model bench takes the ring's impulse
sensitivity (20 charge kicks through one cycle of one transient, with .noise of a delay cell held at 16
points of the cycle) and the .noise of pump, bias_gen, tune_vi and the replica, takes each to the
output through a gain measured on the ring, shapes it by the loop and integrates 10 kHz to 100 MHz at
4.0 GHz (doc/model.md). The model bench makes the estimate at ss, where the row is judged, and the ss
column is that of the CI run at dd10d92. The tt and ff columns come from the bench noise_corners
(`signoff sim` at fc95bb6, before the ring's tail legs were stacked and its band legs enlarged), which
was not run again. It misses its row by about three times:

| source | tt | ss | ff |
|---|---|---|---|
| ring's own devices | 41.4% (6.17 ps alone) | 54.0% (8.60) | 33.9% (4.90) |
| replica's half-cell, through vbp | 39.6% (6.04) | 28.2% (6.22) | 46.1% (5.72) |
| tune_vi, through vfine | 14.7% (3.68) | 14.0% (4.38) | 14.5% (3.21) |
| nbias | 3.5% (1.79) | 2.9% (1.99) | 4.5% (1.79) |
| vswing, pump, filter resistor | under 1% | under 1% | under 1% |
| **rj, 10 kHz to 100 MHz** | **9.60 ps** | **11.70 ps** | **8.42 ps** |
| ring's L(1 MHz), free-running | -76.5 dBc/Hz | -74.8 dBc/Hz | -77.6 dBc/Hz |

Each ring stage runs on 0.23 mA at 4.0 GHz at tt (band 7 at 0.397 V, schematic operating point of the osc deck at dd10d92) and tune_vi on 10 uA. Three recorded attempts on
copies of the cells brought the ss figure to 6.35 ps at best, and the row needs about sixteen times
their current (doc/notes/vco-random-jitter.md). The row stays on the pending list. The noise check
(`make noise-check`, doc/noise_check.md) runs the ring with seeded white noise sized from the same
.noise and finds its accumulated jitter 0.27 dB under the prediction at 8 cycles.

The I and Q rows come from the iq bench, which runs the ring, the converters, the buffers, the
prescalers and both duty detectors with every IP transistor mismatched (15 mV over the square root
of its fins) for 16 fixed seeds at each corner. Each seed's comparators trim their offset, the seed
finds its own band for 4.0 GHz, and the duty loop's first trim runs from code 8 by the logic's rule.
The worst seed judges each row, and the bench prints every seed's codes, duties and quadrature.

| figure | tt | ss | ff |
|---|---|---|---|
| duty error before trim, worst seed (printed) | 2.31% (seed 10) | 2.57% (seed 3) | 2.13% (seed 10) |
| duty error after trim, worst seed (row at most 1.5%) | 0.80% (seed 16) | 0.83% (seed 9) | 0.70% (seed 11) |
| quadrature error, worst seed (row at most 5 deg) | 4.55 deg (seed 12) | 3.32 deg (seed 3) | 2.39 deg (seed 12) |
| quadrature sigma over the seeds (printed) | 1.67 deg | 1.56 deg | 1.32 deg |

Quadrature is read between the rising edges of clk_i and clk_q, so it also carries the duty trim's own
shift of the rising edge, about 1.25 degrees a code with the ring driving the converter. Between the
complements' rising edges, or between falling edges, the difference of the two outputs' duty errors
adds to it, so 5 degrees is not held there. clk_buf now has twice the fins on every device, the first
of three recorded attempts (doc/notes/vco-quadrature-after-trim.md), which took the ss figure from 5.25
to 4.60 degrees. At tt seed 16's trim made at -40 C (I and Q at code 9) gives 50.66% (I) and 50.96% (Q)
at 125 C at those codes; tracking then alternates I between codes 8 and 9 and Q between 7 and 8 (design
review case 36), at worst 50.66% and 49.65%. Driven by ring-like trapezoids (trim bench), the
converter's trim steps at most 0.59% a code at every corner; driven by the ring's own stages (run at tt
alone, outside the benches) a code moves the output's duty by more. The comparators trim their offset
to within about 1.3 mV (comparator bench), and vc_monitor trips within 8.3 mV of its levels (vc_monitor
bench, 16 seeds).

The flow takes the logic, the duty loop included, through the kit's stock OpenROAD flow to a routed
block of 2008 cells, 236.4 um2 of standard cells in a 382.1 um2 core, with 1.70 ns of
setup slack and 20 ps of hold slack at the kit's slow and fast Liberty with a 5% derate and no
route violation (doc/flow.md).

doc/datasheet.md gathers these figures with the pins, registers and start-up sequence.
doc/wire_load_report.md puts every row's figure of the third release at 0.3 fF beside its figure at
0.15 fF.

## How the loop is checked

The whole transistor loop is simulated in ngspice. Every analog block is transistors on the kit's
BSIM-CMG models, and only resistors and capacitors are ideal (scaled by rscale and cscale across
corners). The reference enters through 200 Ohm with 20 ps edges, the outputs drive 10 fF each, and
every local net carries 0.3 fF of estimated wire load, twice the specification's estimate, since
nothing analog is drawn on ASAP7 and the load stands for the layout.

- **lock** (tt) finds the band and the vctrl that give exactly 4.0 GHz from forced-vctrl runs of the
  same deck (within 0.3 mV), presets C1 there, starts the reference 25 ps ahead of the feedback and
  runs until the linear model, started the same way with a preset up to 0.3 mV off, moves its mean
  error by at most 1 ps, half the row, between the two halves of the measured window, plus 32
  measured cycles (doc/notes/lock-settling-length.md).
- **loop** (every corner) starts the same deck in lock, waits 16 cycles, measures 24 locked cycles, moves
  the reference 40 ps later and runs 24 more. It gives the count of output cycles per reference cycle,
  the sign of the correction, the spur and deterministic jitter of the locked window with the drift of
  its mean phase, and the supply power. It then starts the edge model in lock with this bench's own
  pump, PFD, divider, filter and hold measurements and the committed band table, whose locked band is
  moved to give 4.0 GHz at the forced runs' vctrl, applies the same step and compares the responses.
- The lock and loop decks hold pll_core, the top level without the duty detectors, which act on
  nothing in the loop. Each pair of outputs drives a detector's duty_avg, chopped on the reference's
  timing as the logic drives it, into 3 fF for the comparator's input pair. vc_monitor is in the
  deck, clocked by the reference. All runs of a bench take one maximum step, 4 ps, or 2.5 ps for
  every run once one stalls, since the ring's frequency moves by 7e-4 between the two
  (doc/notes/loop-preset-step.md). At ff every run has stalled at 4 ps, so there the bench starts at
  2.5 ps. The transient decks' operating points skip gmin stepping, which took most of their time,
  and a deck whose operating point source stepping misses runs again with it
  (doc/notes/loop-ff-step.md).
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
  within a run or nbias or vswing moves. At ff it runs four times more, with every resistor and
  capacitor at 1.2 times nominal at 0.665 and 0.735 V and at -40 and 125 C (rows
  band_high_slow_passives, band_low_slow_passives and band_overlap_slow_passives), since fast devices
  with slow passives run the bands slowest.
- **pump_params** (every corner) runs the model bench's own pump deck, bias_gen feeding the pump with
  vctrl forced, and compares the up and down currents over the window at N = 12, 14 and 16 and the
  hold levels with the committed parameter set of the corner, in seconds where the model bench takes
  minutes.
- **start** (every corner) runs bias_gen, the hold at v_mid, tune_vi and the replica, behind the
  ring's enable inverters and band gates, through enable and the band search at N = 16, with the
  bias wait read from the RTL; the four stages' gates load nbias, vbp and vfine as capacitance. It
  starts once from the disabled operating point and once from the enabled one for each off time of
  100 ns, 300 ns, 1 us and the logic's minimum, read from the RTL. Short ring runs at the levels the
  start-up has reached at each end of the first count and of the b and b+1 counts give the ring's
  error against its settled frequency in the same band (row start_frequency, in band steps), and
  vctrl's distance from its level (row start_vctrl), each the worst over the starts. It also prints
  the time in which the fast start's timers empty and its ties open after enable falls, and the
  largest excursion of v_mid and vctrl while disabled. bias_gen parks its filters near their levels
  while disabled and shorts their resistors for a timed fast start (doc/notes/bias-fast-start.md).
- **disabled** (every corner) flattens lizard_quad down to its cells, with each cell instance on a
  supply of its own, and loads the outputs as the whole-loop decks do. A run from the disabled
  operating point raises enable for 2.9 ns with the ring kicked, lowers it with the reference
  running, and counts the edges of clk_i, clk_q and fb_clk over 10 ns from 0.5 ns after the fall
  (row disabled_edges). The operating point with enable and the reference low gives the supply
  current by cell and in all (row disabled_current, judged at tt and printed at ss and ff).
- **hold** (every corner) solves the operating point with the hold open, presets C1 and C2 at either
  window end and closes the hold to v_mid, v_lo and v_hi with the reference running. It judges vctrl
  against the open level and the reference current over 24 cycles after a wait of 20, and checks that
  the pump stays off.
- **logic** runs the Icarus reset test and the cocotb bench, which closes the loop around the edge model
  with the tt, ss and ff parameter sets (doc/logic.md lists its cases).
- **flow** takes the logic through the stock OpenROAD flow on ASAP7 and times it at the kit's slow and
  fast Liberty with a 5% derate (doc/flow.md).
- Block benches (pump, pfd, div, bias, outpath, duty_det, comparator, trim_3g, trim_settling) judge
  no row, so `signoff run` skips them. They are run one corner at a time with `signoff sim` while
  designing and for the corner crossings. comparator gives each of 16 seeds' comparator offset, the
  code its offset trim ends on and the offset left there.

Every run starts from the locked loop's bias: the operating point is solved with the hold open, and
the hold closes only over the divider's power-up edges (doc/notes/loop-start-state.md); the start
and disabled benches alone start from the disabled state. The six faults planted in copies of the project are a
pump group given twice its fins, which pump_params_current catches at every corner (the model's
bandwidth_high also moves past its limit at ff), a band search that keeps the farther band, which
the logic bench catches, fb_clk's period written in ns in the flow's constraints, which
logic_setup_slack catches, the bias wait cut to a quarter, which start_frequency catches (15.3, 47.3 and 10.9% of a band
step at tt, ss and ff), two
rungs of the converter's trim ladder that take each other's bit, which trim_monotonic catches, and
the ring's enable tied on, which disabled_current catches (990 uA at tt). The figures are from the
CI run at dd10d92.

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

`bash .ci/run` is what CI runs: it installs make if it is missing and calls the two commands. `make
lock`, `make loop`, `make osc`, `make model`, `make settle`, `make hold`, `make pump-params`, `make
start`, `make logic`, `make flow`, `make iq`, `make trim` and `make vc-monitor` run one bench at the typical
corner while designing, and `make model-params` remakes the model's committed parameter sets. These
make targets are longer runs whose results are recorded in the documents:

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

CPU minutes on one core in the clean-clone CI run at bffb3b1, the last whole run of this tree, on a
machine about 2.1 times slower than the one of the run at dd10d92, whose circuits and benches it
has. The spice benches' figures come from ngspice's
own counts (their spice_cpu_s). The flow's figure is the user and system time of each OpenROAD and
Yosys step. The logic bench prints no CPU figure, so its figure is cocotb's own real time. The
benches shared the machine's 8 cores with each other and with nothing else. The osc bench at ff runs
five times: once at the corner and four times with slow passives (0.665 and 0.735 V, -40 and 125 C,
in that order in its row); its slowest run is the one at -40 C and 0.665 V, which ran three
points again for longer.

Each bench's time-out is at least seven times its slowest corner in this run. start's time-out
is 61 minutes (its fault's rerun took 7.1 at ss) and disabled's 50, since the fault
ring_enable_tied_on reruns that bench with the ring running (2.8 minutes here, 6.9 in the run at
02b7ac8). The loop at ff is the closest to its time-out (648 minutes, 7.0 times).

| bench | tt | ss | ff | minutes (time-out) |
|---|---|---|---|---|
| lock | 79.9 | | | 560 |
| loop | 63.0 | 56.6 | 92.6 (2.5 ps) | 648 |
| osc | 13.7 | 12.8 | 15.5; slow passives 15.6, 13.9, 12.2, 11.1 | 110 |
| model (jitter estimate at ss only) | 21.2 | 30.8 | 25.0 | 216 |
| iq | 41.9 | 39.6 | 37.1 | 294 |
| settle | 11.9 | 12.7 | 12.4 | 90 |
| hold | 7.0 | 7.1 | 7.7 | 54 |
| pump_params | 0.4 | 0.3 | 0.4 | 10 |
| trim | 1.7 | 1.4 | 1.9 | 14 |
| vc_monitor | 2.8 | 2.8 | 3.2 | 23 |
| logic | 15.2 | | | 107 |
| flow | 18.4 | | | 129 |
| start | 5.7 | 8.6 | 6.9 | 61 |
| disabled | 2.7 | 2.6 | 2.5 | 50 |
| fault pump_leg_doubled (pump_params bench) | 0.3 | 0.2 | 0.4 | as pump_params |
| fault search_keeps_farther (logic bench) | 8.9 | | | as logic |
| fault flow_fb_clock_in_ns (flow bench) | 12.9 | | | as flow |
| fault trim_dac_rungs_swapped (trim bench) | 1.2 | 1.5 | 1.1 | as trim |
| fault bias_wait_quarter (start bench) | 5.8 | 7.1 | 6.9 | as start |
| fault ring_enable_tied_on (disabled bench) | 2.8 | | | as disabled |

- **Totals:** the benches sum to 718.6 CPU minutes (52.7 of them the osc bench's four runs with slow
  passives) and the faults' benches to 48.9, 767.5 in all. The whole CI took 118 minutes on the
  wall. The run at dd10d92 took 358.8 in all and 57 minutes on its faster machine, the run at
  70fd78a 373.0 and 73 minutes, with one or two simulations of other work on the machine for most of
  it.
- **Design review case 39 is not met.**
  - This run's 767.5 CPU minutes are over its 150 (358.8 on the faster machine).
  - The loop at ff, at 92.6 minutes, is over the 25 a bench may take, and lock at 79.9 too.
  - The lock and loop benches are 41% of the sum.
  - On this machine the whole CI ended 2 minutes inside CI's 120; on a host 2.5 times slower than
    that of the run at dd10d92 it would not finish.
- **Time-outs.** At seven times the slowest corner, lock, loop, model, iq, logic and flow are over
  CI's 120 minutes, so any of them run out to its time-out would stop CI first. comparator,
  noise_check and trim_settling have no figure in this table and keep their time-outs. trim_3g
  takes trim's. noise_corners has 339 minutes, seven times the model bench at ff with the jitter
  estimate's part at ss added.
- **Two cores.** The whole CI was not run on two cores.
- **Fresh machine.** `make test` ran in a fresh clone of 379d1cb with a new venv (no project
  packages) first on PATH and an empty HOME, on the slower machine: it installed the pinned packages
  and 518 tests passed, 222 s in all. `make signoff` was not run whole that way; one bench
  (pump_params at tt) ran under that Python and met its row.

## Plots

doc/plots/tuning_curves.png shows the band ends over the control window at each corner (osc bench)
and doc/plots/lock_transient.png the phase error and vctrl of the lock bench's settling run at tt.
Both are generated by `make plots` from the newest run folders under build/signoff.
doc/plots/phase_noise.png shows phase noise by source at ss, open and closed loop, with each source's
share (model estimate, `make phase-noise`). doc/plots/iq.png shows I and Q of the worst seed with
duty and quadrature over the 16 seeds (iq bench at tt, `make iq-plot`). doc/plots/logic_layout.png
shows the routed logic (`make logic-layout`). Every plot comes from the clean-clone CI run at
dd10d92 (its build/signoff/lizard_quad).

## Design notes

The design's failures and fixes are kept as short notes under doc/notes/. The review of the plan and of
each release is doc/design_review.rst, the logic is described in doc/logic.md and the model in
doc/model.md. The sizing tables that device comments cite are doc/sizing.md (generated by `make sizing`).

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file (ngspice subcircuits), the levels ring, vco, divider, duty_det, vc_monitor and lizard_quad, and the wire load at 0.3 and 0.15 fF |
| benches/ | bench decks and the command benches (lock and loop, model and its block measurements, the model's pump, noise, settle, osc, start, hold, iq, trim, comparator, vc_monitor), mismatch, the sizing sweep, measurement code, the wire-load report, the datasheet's tables and the corner crossings |
| flow/ | the logic's OpenROAD configuration, constraints, bench script and layout picture |
| model/ | edge model (edge.py), band search emulation (search.py), linear part (loop.py), parameter sets (params/, made by `make model-params`) |
| rtl/ | SystemVerilog control logic (lq_*) |
| tb/ | Icarus reset test and the cocotb bench around the edge model |
| signoff/ | configuration, the locked limits, the pending list |
| doc/ | datasheet, design review, logic, model and flow descriptions, the noise check, the wire-load report, the corner crossings, sizing tables, design notes, plots |
| tests/ | pytest tests, the inputs they read (cases) and the planted faults |
