# lizard-quad datasheet

lizard-quad is a clock generator IP for a system-on-chip. It multiplies a 250 MHz reference to 3.0,
3.5 or 4.0 GHz and delivers I and Q clocks, each with its complement, clk_q rising 90 degrees after
clk_i. The PLL is an integer-N charge-pump loop around a four-stage differential ring. Stages 1 and 3
of the ring give I and Q, so the quadrature comes from the ring's symmetry and needs no phase trim.
Each output is held at 50% duty by its own correction loop. The quadrature row holds on the rising
edges of clk_i and clk_q only (notes under the electrical characteristics). Control logic clocked by
the reference starts the loop, picks the oscillator band, watches lock and runs the duty loops.

The design is a pre-layout schematic on the ASAP7 low-threshold FinFET models at 0.7 V plus or minus
5%, from -40 to 125 C. Nothing analog is drawn, so every local net carries 0.3 fF of estimated wire
load, twice the specification's estimate, and every figure below comes from the schematic, from the
loop model fed by block simulations, or from the routed logic, as each row says.

## Block diagram

```
              +-----+  up/dn  +----+ icp  +--------+ vctrl +---------+  +------------------------------+
 ref_in -buf->| PFD |-------->| CP |----->| R C1 C2|--+--->| tune_vi |->| ring: 4 x delay_cell          |
              +-----+         +----+      +--------+  |    +---------+  | replica_bias sets vbp         |
                 ^ fb (buf)      ^ icp_sel (N/2)      +-> vc_monitor    | band[3:0] switches the tail   |
                 |                                    |   (vc_low,      | stage 1 -> dse -> clk_buf -> clk_i, clk_ib
                 |                                    |    vc_high)     | stage 3 -> dse -> clk_buf -> clk_q, clk_qb
           +-----------+     +-----------+     +--------+               |
    fb_clk | div678    |<----| tspc_div2 |<----| div_buf|<-- dse (I) ----+  dse (Q) -> div_buf -> dummy tspc_div2
       +---+-----------+     +-----------+     +--------+
       |                       clk_i, clk_ib -> duty_det (I) -> duty_i_hi
       |                       clk_q, clk_qb -> duty_det (Q) -> duty_q_hi
       v          +------------------------------------------------------------+
   lq_ctrl (rtl/) | sequencer, band search, fb counter, lock detect, duty loop, |--> enable, band, div_sel, vc_hold,
   ref clock      | registers                                                  |    trim_i, trim_q, cmp_trim_i,
                  +------------------------------------------------------------+    cmp_trim_q, strobe, chop, zero
```

bias_gen feeds the pump, the ring's tails, tune_vi and the three hold levels v_lo, v_mid and v_hi.
Each duty detector (duty_det) averages an output and its complement over 20 ns or more, swaps the
two averages on alternate strobes (chopping) and compares them in a clocked StrongARM comparator with
a 4-bit offset trim. vc_monitor compares vctrl, through a sense filter of 1 MOhm and 1 pF, with the
ends of the control window, 11/35 and 24/35 of vdd from a divider of its own, on every reference
edge.

## Pins

| pin | direction | meaning |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk_i, clk_ib, clk_q, clk_qb | out | I and Q outputs and their complements, 3.0 to 4.0 GHz, each into 10 fF |
| fb_clk | out | divider output, for the logic's frequency counter |
| vctrl | analog | control voltage, a test point on the loop filter |
| enable | in | high runs the IP; low turns off every current but the bias filters' parking dividers and stops the outputs (see Power-down) |
| b3..b0 | in | oscillator band |
| ds1, ds0 | in | div_sel: 0 for N = 12, 1 for 14, 2 for 16 (3 is held as 16) |
| vh1, vh0 | in | vc_hold: 0 loop closed, 1 vctrl at v_mid, 2 at v_lo, 3 at v_hi |
| ti3..ti0, tq3..tq0 | in | converter duty trims, offset binary, 8 neutral, a rising code raises the duty |
| ci3..ci0, cq3..cq0 | in | duty comparator offset trims, offset binary, 8 neutral |
| strobe | in | duty comparator clock, the reference divided by 4 |
| chop | in | swaps the two averages at the comparator's inputs |
| zero | in | both comparator inputs on the average of the clock, for the offset trim |
| duty_i_hi, duty_q_hi | out | comparator decisions: with chop low, high when the average of the clock is above its complement's; chop high swaps the averages and so inverts the decision |
| vc_low, vc_high | out | window alarms, sampled on every reference edge |
| vdd, vss | supply | 0.7 V plus or minus 5% |

The digital pins connect to lq_ctrl (rtl/), whose ports carry the same names in vector form
(band, div_sel, vc_hold, trim_i, trim_q, cmp_trim_i, cmp_trim_q, duty_strobe, duty_chop, duty_zero).
Every analog control leaves a flip-flop of the logic.

## Registers

The register block sits in the reference domain. A write is taken on the reference edge and a read is
combinational on the address.

| address | name | access | bits |
|---|---|---|---|
| 0 | CONTROL | read, write | 0 enable, 2:1 div_sel (reset 2), 3 restart (write 1, reads 0) |
| 1 | STATUS | read | 0 lock, 1 cal_fail, 2 alarm_masked, 6:4 state |
| 2 | READBACK | read | 3:0 band, 5:4 div_sel, 7:6 vc_hold, as driven to the analog |
| 3 | OVERRIDE | read, write | 0 band, 1 vc_hold, 2 div_sel |
| 4 | MANUAL | read, write | 3:0 band (reset 8), 5:4 vc_hold (reset 1), 7:6 div_sel (reset 2) |
| 5 | TRIM | read | 3:0 trim_i, 7:4 trim_q |
| 6 | DUTY | read | 0 duty_i_hi, 1 duty_q_hi, 2 trim_i at an end, 3 trim_q at an end, 4 trim_i tracking, 5 trim_q tracking, 7:6 duty loop phase |
| 7 | COMPARATOR | read | 3:0 cmp_trim_i, 7:4 cmp_trim_q |

STATUS state codes are 0 IDLE, 1 BIAS, 2 SEARCH, 3 LOCKING, 4 LOCKED, 5 FAIL and 6 MANUAL. The duty
loop phase is 0 IDLE, 1 OFFSET, 2 READY and 3 RUN. An override replaces its control with the MANUAL
field.

## Start-up

1. Release reset_n with enable clear. Every analog control sits at its reset value: vctrl held at
   v_mid, band 8, N = 16, every trim at 8.
2. Write CONTROL with enable set and the divide ratio. The logic raises the analog enable once the
   minimum off time has passed (see Power-down). The bias then settles for 512 reference cycles
   (2.05 us); bias_gen's fast start brings nbias, vswing and the held vctrl to their levels in that
   time from the disabled state, where they wait parked near their levels.
3. The band search holds vctrl at v_mid, runs a binary search over the 16 bands on 64-cycle counts
   of fb_clk, then compares bands b and b+1 over 256 cycles each and keeps the nearer. A search
   that ends at band 0 or 15 checks that band at the window end and sets cal_fail if the target lies
   beyond every band. During the search both duty comparators trim their offset with their inputs
   on one average (duty loop phase OFFSET, 144 reference cycles).
4. The loop is released and lock is reported after 4 windows of 32 reference cycles that each count
   exactly 32 feedback cycles.
5. From lock, each duty loop steps its converter trim by one code on every agreeing pair of chopped
   decisions until a pair disagrees or asks for the other direction, then tracks for as long as the
   loop stays locked, one code after 4 agreeing pairs.
6. A lost lock, a window alarm from vc_monitor, a restart or a change of div_sel starts a new search.
   A search started by an alarm that keeps its band masks further alarms (STATUS alarm_masked).

The model's reset to lock with the duty trims settled is in the table below (row reset_to_lock,
a stretch row).

## Power-down

Clearing enable in CONTROL, or reset_n, takes the analog enable low at the next reference edge.
The logic then keeps it low for at least 65 reference cycles (260 ns, MIN_OFF + 1 with MIN_OFF = 64),
whatever the register holds, and starts again from step 2 of the start-up. Within that time
bias_gen's analog reset completes: its fast-start timers empty and its ties open within 56, 116 and
28 ns of the fall at tt, ss and ff (start bench). A start after any off time therefore meets the
start rows, which the start bench judges after off times of 100 ns, 300 ns, 1 us and the minimum,
and from the disabled state.

While enable is low:

| signal | state |
|---|---|
| clk_i, clk_q | high |
| clk_ib, clk_qb | low |
| fb_clk | held at the level the divider stopped on |
| vctrl | held at v_mid with the hold closed; C1 stays parked near v_mid |
| vc_low, vc_high | high and low while the reference runs, since the level string's taps sit at vdd; the sequencer reads alarms only when locked |
| duty_i_hi, duty_q_hi | the comparators' last decisions |

The ring, the replica, tune_vi, the converters' front ends, the pump and vc_monitor's level string
are switched off. What still draws current is bias_gen's parking dividers, which keep the filters
near their levels for the fast start, the converters' bias resistors and trim ladders with their
inputs at the rails (doc/notes/dse-disabled-current.md), and leakage. The disabled bench holds
every block of lizard_quad with the outputs loaded as in the loop decks; with enable and the
reference low it reads the supply currents below (schematic, row disabled_current). With the
reference running while disabled the reference buffers, the PFD and vc_monitor's comparators add
their switching current.

Figures in uA from the disabled bench in the clean-clone CI run at dd10d92 (schematic). Every node of the deck carries the simulator's rshunt of 300 MOhm to ground. What it
draws is inside the blocks' figures and the total, and the row below them bounds it.

| block | tt | ss | ff |
|---|---|---|---|
| bias_gen (parking dividers) | 3.28 | 3.23 | 4.21 |
| I and Q converters (dse) | 6.67 | 5.63 | 8.70 |
| dummy converter fronts | 5.25 | 4.37 | 6.85 |
| PFD | 1.77 | 2.20 | 1.84 |
| charge pump | 0.82 | 1.13 | 0.79 |
| every other cell and level device | 1.64 | 17.98 | 1.55 |
| **total, uA** | **19.4** | **34.5** | **23.9** |
| of these, the simulator's rshunt, at most | 4.41 | 4.30 | 4.60 |
| mean with the reference running, uA | 35.7 | 36.5 | 42.6 |

## Operating conditions

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.7 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | 1.2 times nominal |
| ff | fast | 0.735 V | -40 C | 0.8 times nominal |

## Electrical characteristics

Every row of the specification and of the project's own configuration, at each corner where it is
judged, at 0.3 fF of wire load. The margin is the distance from the worst corner's figure to the
limit in the row's unit. "From" says what was simulated. Every figure comes from the clean-clone
CI run at dd10d92. The power row is the loop bench's supply power at tt and 4.0 GHz. Its deck leaves
out the duty detectors' comparators, which are strobed once in 16 ns. The ff column of the three
rows named slow_passives is the worst of four osc runs with fast devices and every resistor and
capacitor at 1.2 times nominal, at 0.665 and 0.735 V and at -40 and 125 C.

<!-- tables generated by python3 -m benches.datasheet write; do not edit below -->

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

The run behind each figure:

| bench | corner | run |
|---|---|---|
| disabled | ff | CI run at dd10d92 |
| disabled | ss | CI run at dd10d92 |
| disabled | tt | CI run at dd10d92 |
| flow | tt | CI run at dd10d92 |
| hold | ff | CI run at dd10d92 |
| hold | ss | CI run at dd10d92 |
| hold | tt | CI run at dd10d92 |
| iq | ff | CI run at dd10d92 |
| iq | ss | CI run at dd10d92 |
| iq | tt | CI run at dd10d92 |
| lock | tt | CI run at dd10d92 |
| logic | tt | CI run at dd10d92 |
| loop | ff | CI run at dd10d92 |
| loop | ss | CI run at dd10d92 |
| loop | tt | CI run at dd10d92 |
| model | ff | CI run at dd10d92 |
| model | ss | CI run at dd10d92 |
| model | tt | CI run at dd10d92 |
| osc | ff | CI run at dd10d92 |
| osc | ff_cscale_1.2_rscale_1.2_temp_-40_vdd_0.665 | CI run at dd10d92 |
| osc | ff_cscale_1.2_rscale_1.2_temp_-40_vdd_0.735 | CI run at dd10d92 |
| osc | ff_cscale_1.2_rscale_1.2_temp_125_vdd_0.665 | CI run at dd10d92 |
| osc | ff_cscale_1.2_rscale_1.2_temp_125_vdd_0.735 | CI run at dd10d92 |
| osc | ss | CI run at dd10d92 |
| osc | tt | CI run at dd10d92 |
| pump_params | ff | CI run at dd10d92 |
| pump_params | ss | CI run at dd10d92 |
| pump_params | tt | CI run at dd10d92 |
| settle | ff | CI run at dd10d92 |
| settle | ss | CI run at dd10d92 |
| settle | tt | CI run at dd10d92 |
| start | ff | CI run at dd10d92 |
| start | ss | CI run at dd10d92 |
| start | tt | CI run at dd10d92 |
| trim | ff | CI run at dd10d92 |
| trim | ss | CI run at dd10d92 |
| trim | tt | CI run at dd10d92 |
| vc_monitor | ff | CI run at dd10d92 |
| vc_monitor | ss | CI run at dd10d92 |
| vc_monitor | tt | CI run at dd10d92 |

<!-- end of generated tables -->

Notes on the rows:

- **quadrature** is read between the rising edges of clk_i and clk_q, at half supply. Each output's
  duty error after trim (row duty_trimmed) moves its falling edge by 3.6 degrees a percent, and its
  complement's rising edge with it. Between clk_ib's and clk_qb's rising edges, or between the
  falling edges of clk_i and clk_q, the difference of the two outputs' duty errors adds to the
  quadrature error, and 5 degrees is not held there.
- **trim_step_max, trim_reach_low and trim_reach_high** come from the trim bench, which drives the
  converter with ring-like trapezoids (0.25 V swing at 0.7 V, edges of 30% of the period, through
  1 kOhm). Driven by the ring's own stages, as pll_core wires them, a code moves the output's duty by
  more than these rows give and the reach on either side of code 8 is wider. That was run at tt
  alone, with no mismatch, outside the benches.

## Rows not met

One binding row is not met.

- **random_jitter** (at most 4 ps rms at ss, model estimate): 11.70 ps at ss (CI run at dd10d92; 9.60 at tt
  and 8.42 at ff from the bench noise_corners before the ring's tail legs were stacked). The ring's own devices, the replica's half-cell through vbp and
  tune_vi through vfine each give more than 4 ps alone. Three recorded attempts on copies of the
  cells brought the figure to 6.35 ps at best (tune_vi, the replica's half-cell and the delay cell
  four times wider). The row needs about sixteen times the current of the ring, the replica and
  tune_vi, about 15 mW for the loop, with the band plan, the replica loop and the filter made again.
  It stays on the pending list.

One stretch row is missed. Stretch rows gate nothing.

- **reset_to_lock** (at most 3 us, model): 8.62, 8.78 and 9.42 us at tt, ss and ff. The sequence's
  own waits take longer than 3 us: 512 reference cycles of bias settling, a binary search of
  64-cycle counts with a wait after each change, and two 256-cycle counts of the nearest bands,
  before 4 lock windows of 32 cycles. The duty trims add 0.81 to 0.97 us after lock.

## Plots

Each plot is made by a make target from a run folder that the target names in its output.

| plot | make target | shows |
|---|---|---|
| doc/plots/tuning_curves.png | `make plots` | the 16 bands over the control window at each corner, five points a band (osc bench) |
| doc/plots/lock_transient.png | `make plots` | phase error and vctrl of the lock bench's settling run at tt |
| doc/plots/phase_noise.png | `make phase-noise` | phase noise by source at ss, open and closed loop (model estimate) |
| doc/plots/iq.png | `make iq-plot` | I and Q of the worst seed, duty and quadrature over the 16 seeds (iq bench) |
| doc/plots/logic_layout.png | `make logic-layout` | the routed logic |
