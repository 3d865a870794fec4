Design review
=============

The plan was reviewed before circuit design by readers who had only the requirements and the plan.
They worked concrete cases by hand and reported faults they could show. A second reading of the plan
added cases 13 to 16, a reading of the first release, with short runs at one corner, added cases
17 to 24, the third release's noise estimate and its runs at the doubled wire load added 25 and 26, and the
fourth release's duty path, vc_monitor and iq bench added 27 to 32 and its CI runs 33 and 34. A review of the fourth release added 35 to 40, a review of its fast start 41 to 44, and the osc bench at the passive crossings 45. The table keeps each failing case, how severe it is, the fix taken and the run or test that
covers it. Status says what has been run in this release: met means the row passed on the schematic,
or in the model where the row is the model's, in `signoff run`; a row marked open is on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A settling run of 32 cycles from 50 ps does not settle: the mean error still moves 3 to 5 ps between
       the last two blocks of 16, and a preset vctrl 10 mV off leaves 61 to 92 ps in the measured window.
     - high
     - Run length from the model at the corner: until its mean error moves at most 1 ps across the measured
       window (57 cycles at tt), then 32 measured. vctrl is preset from forced-vctrl runs of the same deck
       within 0.3 mV (doc/notes/lock-settling-length.md).
     - Rows lock_typical and lock_typical_held (bench lock); model test of the drift left by the preset error.
     - met at tt (lock); lock_all and lock_all_held met at tt, ss, ff (settle)
   * - 2
     - The whole transistor loop at three corners, plus fault reruns, takes 60 to 90 minutes of CI.
     - high
     - Whole-transistor settling at tt only. Every corner uses a settling run with behavioural oscillator and
       dividers and a short transistor run started in lock. Faults aim at short benches.
     - CPU time of lock and loop in the README's results table.
     - met: lock at tt, settle and loop at every corner; CPU in the README
   * - 3
     - Band search decides at mid-window while coverage is planned at the window ends, so at ff with N = 12 it
       ends at band 0 with a false calibration failure, and at ss it can end a band low.
     - high
     - Binary search, then bands b and b+1 counted over 256 cycles and the nearer kept. Calibration fails only
       when band 0 at v_lo counts fast or band 15 at v_hi counts slow. Row window_margin.
     - Row window_margin; logic bench cases for N = 12 at ff and a target beyond every band.
     - met: window_margin at tt, ss, ff; logic cases run
   * - 4
     - Ring currents are V/R currents, so frequency moves as 1/rscale and the planned range leaves no margin
       at ss and misses 2.85 GHz at ff.
     - high
     - Typical range about 2.05 to 6.2 GHz with 10% beyond both ends at ss and ff.
     - Rows band_low, band_high and band_overlap (bench osc).
     - met at tt, ss, ff at 0.3 fF
   * - 5
     - A cascode pump at 0.665 V has about 0.2 V of headroom at the window top, so Icp falls and the ss
       bandwidth drops below 4 MHz.
     - high
     - Cascodes at the edge of saturation, source-side switches, a replica amplifier equalising up and down,
       a rail-to-rail buffer on the off side. The window is set by the pump bench at ss and slow-cold.
     - Pump bench at tt, ss and slow-cold; rows bandwidth_low and window_margin.
     - met: bandwidth_low and window_margin at tt, ss, ff (model)
   * - 6
     - A single degenerated NMOS in tune_vi conducts only above VGS, so at slow-cold v_mid lies outside its
       range, and a band chosen cold needs more than the half-window when hot.
     - high
     - tune_vi is a differential pair against v_mid. vc_monitor alarms near the window ends and the logic
       searches again.
     - osc bench at slow devices and -40 C, the crossing no sign-off corner covers; logic bench case
       with a -40 to 125 C drift.
     - tune_vi on the quiet tap v_tune; osc at ss and -40 C tunes every band across the window (band 8
       3.694 to 4.104 GHz, 1.82 GHz/V; crossing run, doc/crossings.md); drift case run (logic bench)
   * - 7
     - Phase margin leaves out the sampling delay (T_ref/2) and the replica loop's pole; with a 30 MHz
       replica pole the margin is 39.8 deg at ff.
     - medium
     - The linear model holds the sampling delay and the replica pole. The replica loop is designed above
       100 MHz at ff.
     - Row phase_margin.
     - met at tt, ss, ff (model)
   * - 8
     - nbias reaches frequency with about 27 times Kvco and the replica input with 9 times; unfiltered they
       give 5.7 and 3.9 ps rms at ss against 4 ps.
     - high
     - nbias and vswing filtered near 100 kHz; replica amplifier with 6 mS or more per input device.
     - Row random_jitter, with jitter by source in the datasheet.
     - filters built; the noise part gives 11.79 ps at ss at 0.3 fF (model); row open (case 25)
   * - 9
     - After trim the duty error is the comparator offset; 4-fin inputs give 1.8 to 2% at the worst of 32
       draws, ripple locked to the strobe becomes an offset, and a seed past the trim range never toggles.
     - high
     - Chopping on alternate strobes, RC of 20 ns or more, trim step 0.7% or less, saturation with a status
       bit.
     - Row duty_trimmed; logic bench case for trim saturation.
     - duty_trimmed met at tt, ss, ff (iq bench, 0.85, 0.77, 0.88%); saturation case run (logic bench)
   * - 10
     - The divider loads only the I converter, which adds up to 7 deg of quadrature error.
     - high
     - div_buf after each converter and a clocked dummy tspc_div2 on Q.
     - Row quadrature.
     - built; quadrature missed at ss (iq bench, 5.25 deg), met at tt and ff
   * - 11
     - Quadrature is set by ring stages 2 and 3 as much as by the converters; 8-fin pairs give 4.9 deg at the
       worst of 16 seeds, and the planned bench held only converters.
     - medium
     - The iq bench holds ring, replica, converters, buffers, dummy and detectors with every device
       mismatched. Delay-cell pairs sized for quadrature.
     - Row quadrature.
     - iq bench built as planned; quadrature missed at ss (5.25 deg, case 29)
   * - 12
     - A faster filter (5.2 kOhm, 15 pF) gives 14.4 MHz at ff once Kvco's 1/rscale is counted.
     - medium
     - Bandwidth centred at typical, 4.7 to 11.7 MHz over corners.
     - Rows bandwidth_low and bandwidth_high.
     - met at tt, ss, ff (model)
   * - 13
     - While vctrl is held for band search the pump cannot be turned off, so up to 80 uA flows into the hold
       switch and the v_mid divider and moves the held vctrl by more than a band. Both neighbouring bands
       then count alike and the search can keep one outside the window.
     - high
     - The PFD takes both hold bits and keeps its flip-flops reset while either is high.
     - Row hold_pump_off of our configuration (bench hold: up and dn while vctrl is held, with the
       reference running and the feedback far off frequency).
     - met at tt, ss, ff
   * - 14
     - The window alarm sits 30 mV inside the window ends while the search may leave the locked vctrl about
       100 mV from v_mid; at ss a correct lock at 90 mV trips the alarm, searches again and finds the same
       band, for ever.
     - high
     - Alarm levels at the window ends, and monitor offset below the margin the search guarantees (about 12 mV
       at ss).
     - vc_monitor bench and a logic case of a lock near the window end.
     - vc_monitor_trip and vc_monitor_window met at tt, ss, ff (vc_monitor bench); logic case run
   * - 15
     - Acting only on agreeing chopped decisions turns comparator offset into a dead zone: a 3-sigma offset of
       20 mV leaves duty 1.4% off, and a pair that disagrees from the start never ends the trim.
     - high
     - Offset trim of the comparator with both inputs on one average before duty trimming; a disagreeing pair
       ends the trim.
     - iq bench at the worst seed; logic case with a large comparator offset.
     - offset trim built (strongarm, duty_zero, lq_duty_loop); duty_trimmed met at the worst seed; logic case run
   * - 16
     - The duty loop stops at its first toggle, so trims set cold stay cold as the die warms to 125 C, and the
       1.5% row has only 0.25% to spare.
     - medium
     - The duty loop keeps running after lock, one code per several agreeing decisions.
     - iq case trimmed at one temperature and tracked to the other.
     - tracking built; logic case run; iq case at tt trimmed at -40 C and tracked at 125 C (seed 9: 50.68% and 51.00%)
   * - 17
     - The hold switches put C1 (22 to 34 pF) straight onto the bias ladder taps, and v_lo sets every
       current. At ff a hold to v_mid from 0.45 V leaves v_lo 17% high for 30 ns, nbias 1.65 mV high at
       0.5 us and the held vctrl 19 mV off at 300 ns, enough to keep the wrong one of bands b and b+1.
     - high
     - The reference amplifier and tune_vi take ladder taps that only drive gates (tap_lo, v_tune). v_lo,
       v_mid and v_hi are class AB followers, and each level also switches straight onto vctrl.
     - Rows hold_vctrl, hold_reference and hold_pump_off of our configuration (bench hold, six cases from
       both window ends).
     - met at tt, ss, ff
   * - 18
     - The hold bench started vctrl at v_mid and compared it with the v_mid node that the hold itself
       disturbs, so it could not fail.
     - high
     - Compare with the levels of an operating point solved with the hold open, starting from either
       window end.
     - As 17. On the first release's bias_gen and loop_filter the bench fails (157.9 mV and 66% at ff).
     - met at tt, ss, ff
   * - 19
     - The ff loop bench solved its operating point with the hold closed and C1 preset, which moved v_lo,
       nbias and vswing for the whole run, so the forced runs and the loop run saw different rings: a
       70 MHz offset and a slipped cycle.
     - high
     - Every run starts from an operating point with the hold open. The forced runs hold nothing, and the
       loop runs hold the PFD only over the divider's power-up edges.
     - Row lock_count at ff (bench loop).
     - met at tt, ss, ff
   * - 20
     - The loop bench's locked window began two cycles after release, so spur and jitter came from a
       start transient, and a 10 ps static offset at tt had no known source.
     - medium
     - The window starts four cycles after release and its drift is judged. The offset came from the
       feedback's 33 ps edge at the flip-flop's clock pin; the PFD now has a receiver on its feedback.
     - Row loop_window_held of our configuration (bench loop).
     - met at tt, ss, ff
   * - 21
     - The filter was sized for 1.5 GHz/V while the ring gives 1.5 to 2.2 GHz/V in the bands used, which
       left 48.8 deg at tt and up to 13.8 MHz at ff with the gains then assumed.
     - high
     - Recentred on the gain of the bands the search picks at N = 12, 14 and 16 at each corner: R 3.3 kOhm,
       C1 36 pF, C2 3.6 pF.
     - Rows bandwidth_low, bandwidth_high and phase_margin (bench model).
     - met at tt, ss, ff (model)
   * - 22
     - The osc bench ran the ring on an ideal bias, while bias_gen's reference is about 5% lower at ss and
       5% higher at ff.
     - medium
     - bias_gen is in the osc deck, with its outputs loaded as in the loop, and the bench fails if nbias or
       vswing moves during a run.
     - Rows band_low, band_high and band_overlap (bench osc).
     - met at tt, ss, ff at 0.3 fF
   * - 23
     - The duty trim step works against a 13 fF capacitor and shrinks from 0.68% at ss to 0.24% at ff,
       so the trim reaches +1.3% at ff against about +1.7% at the worst of 8 seeds.
     - high
     - A trim step that holds over corners with 4 bits: the trim moved into the first inverter's
       self-bias as a 4-bit ladder, so a code shifts the crossing by a fraction of vdd along the ring's
       own edge.
     - Rows trim_step_max, trim_reach_low, trim_reach_high, trim_monotonic (bench trim); row
       duty_trimmed.
     - met on the trim bench at tt, ss, ff: largest step 0.565, 0.556, 0.591%, reach at least 3.71% up and 4.30% down (rows trim_*, fault trim_dac_rungs_swapped)
   * - 24
     - lock, loop and osc took 45.4, 30.0 and 8.0 CPU minutes at tt, and a clean-clone CI on another
       machine of the same kind timed out on osc, loop and lock.
     - high
     - ngspice's counts show the step pinned at its maximum with 4 Newton iterations a point and device
       evaluation 85% of the time. The loop decks run at 4 ps, the forced runs are 7 ns, the osc runs
       are shorter and every time-out is three times its bench's slowest corner.
     - CPU minutes of every bench and their sum in the README.
     - open: 236.4 CPU minutes with the faults' benches against this release's 190; loop at ff, lock,
       hold at ff and flow over a third of their time-outs (README, CI run at 40489b9); 206.9 with
       the model bench's latch start, lock, settle at ff and flow over a third (CI run at 835c658)
   * - 25
     - The model's noise estimate gives 11.79 ps rms at ss against 4 ps. The ring's own devices (L(1 MHz)
       of -74.9 dBc/Hz free-running), the replica's half-cell through vbp and tune_vi through vfine each
       give more than 4 ps alone.
     - high
     - Not made yet. Three attempts on copies of the cells are recorded: a wider loop (11.1 ps), tune_vi and
       the replica's half-cell four times wider (9.73 ps), and the delay cell four times wider as well
       (6.35 ps). The row needs about sixteen times the ring's, replica's and tune_vi's current.
     - Row random_jitter (model bench); doc/notes/vco-random-jitter.md; the noise check (make noise-check).
     - open
   * - 26
     - At 0.3 fF the loop bench's locked window still moved 2.7 ps at tt and ss: the run starts at zero
       phase error and the loop settles to its static offset of about -5 ps with the filter zero's
       30-cycle tail, and the preset could be 1 mV off.
     - medium
     - The preset takes the last secant step, and the window opens after 16 lead cycles instead of 4.
     - Row loop_window_held of our configuration (bench loop).
     - met at tt, ss, ff at 0.3 fF (0.55, 0.68 and 1.52 ps)

   * - 27
     - vc_monitor compared vctrl with bias_gen's hold levels, which the followers' offsets spread by 17 mV
       (v_lo) and 10 mV (v_hi) sigma, so an alarm tripped 34 to 45 mV from its window end at the worst of
       16 seeds.
     - high
     - vc_monitor takes its levels from a divider of its own at 11/35 and 24/35 of vdd, which has no
       mismatch and sits within 11 mV of the window ends over the supply range.
     - Rows vc_monitor_trip and vc_monitor_window of our configuration (bench vc_monitor).
     - met at tt, ss, ff with the sense RC of case 31 (trip 8.25, 8.25, 6.75 mV; window 8.23, 19.23,
       17.74 mV)
   * - 28
     - Mismatch moves the free-running ring from 3.04 to 4.71 GHz at tt's band 8 and 0.3813 V, mostly
       through replica_bias and bias_gen's diode, so one band and vctrl for every seed measures most
       seeds far from 4.0 GHz.
     - medium
     - The band search absorbs it in the loop; the iq bench finds each seed's own band and vctrl.
     - iq bench, each seed's band and vctrl printed.
     - built
   * - 29
     - The duty trim shifts the converter's crossing, so it moves the rising edge about 1.25 deg a code. At
       ss seed 11 ends with I at code 9 and Q at 7 and reads 5.25 deg; mismatch in the delay cells' tail
       legs and in clk_buf adds about 1.1 deg each.
     - high
     - clk_buf with twice the fins on every device, the first of three recorded attempts on copies
       (4.59, 4.19 and 3.37 deg at ss; doc/notes/vco-quadrature-after-trim.md). Each clk_buf takes
       about 24% more power.
     - Row quadrature (bench iq).
     - met at tt, ss, ff with clk_buf doubled (iq bench: 4.35, 4.60, 4.58 deg, CI run at 835c658)
   * - 30
     - The detectors' averages, left on the rails at the start of a run, draw 5 uA from the clock buffers
       and moved duty by about 0.3%.
     - medium
     - The iq bench presets the averages at vdd/2 and carries them from run to run, as the loop holds them.
     - iq bench.
     - built
   * - 31
     - vc_monitor's comparators took vctrl straight from the filter, and their kick on every reference
       edge sat in the loop. With both detectors and vc_monitor in the loop deck the spur at tt rose
       from -92.5 to -56.8 dBc (loop bench, CI run at c704124). The same run's figures at ss, a static
       offset of -26.4 ps, a window drift of 5.41 ps and an agreement of 28.6%, were first read as the
       kick too; they came from the bench's time step (case 33).
     - high
     - The comparators see vctrl through 1 MOhm and 1 pF; 100 kOhm and 2 pF loaded the filter
       (doc/notes/vc_monitor-vctrl-kickback.md).
     - Rows reference_spur, loop_window_held and model_agreement (bench loop, with vc_monitor and both
       detectors in the deck); rows vc_monitor_trip and vc_monitor_window.
     - met at tt, ss and ff (loop bench, CI run at 835c658: spurs of -78.9, -96.7 and -77.9 dBc)
   * - 32
     - At ff the ring decks of the osc and settle benches found no operating point at some points
       (band 1 at 0.22 V in osc, the first fit point at 0.4256 V in settle) once the converter's trim
       moved into its self-bias (CI run at c704124).
     - high
     - Each converter's latch starts decided through .ic on cp and cn in the osc, settle and model
       ring decks; the tenfold and hundredfold rshunt attempts are gone
       (doc/notes/ring-ff-operating-point.md).
     - Rows band_low, band_high, band_overlap (osc) and lock_all, lock_all_held (settle) at ff.
     - met at ff at rshunt 1e9 with no retry (CI run at 835c658: band_overlap 54.57%, lock_all
       5.12 ps, lock_all_held 0.024 ps)
   * - 33
     - The loop and lock benches found their preset in forced runs at 4 ps, and a settling run that
       stalled ran again at 2.5 ps, where the ring runs 7e-4 faster at the same vctrl. At ss the loop
       began 3 MHz off and pulled vctrl 2.2 mV through its locked window: drift 5.73 ps, agreement
       24.2%, static offset -24.5 ps (loop bench, `signoff sim` at 2b42173; CI run at 8b4e413).
     - high
     - One step for every run of a bench; the first stall moves the preset search and the settling
       run to 2.5 ps together. The reference is a behavioural source without breakpoints, since both
       stalls at ss fell on corners of the PWL source (doc/notes/loop-preset-step.md).
     - Rows loop_window_held and model_agreement (bench loop) at ss and ff; rows lock_typical and
       lock_typical_held (bench lock).
     - met at ss at 4 ps (drift 0.55 ps, agreement 1.3%) and at ff at 2.5 ps (1.00 ps, 3.85%); lock
       met at tt (CI run at 835c658)
   * - 34
     - The lock bench took the divider's power-up feedback edge, 23 ps past its quarter-period mark,
       as the loop's and stopped on two feedback edges within half a period of the first reference
       edge (CI run at 8b4e413).
     - high
     - Feedback edges before the hold's release are dropped; the PFD was held over them
       (doc/notes/lock-power-up-edge.md).
     - Rows lock_typical and lock_typical_held (bench lock).
     - met (lock bench, CI run at 835c658: 1.11 ps, drift 0.016 ps)
   * - 35
     - Cold start: the bias wait of 256 reference cycles (1.02 us) is shorter than nbias and vswing take
       through 80 kOhm and 20 pF, and C1 waits at vdd while disabled, so the first counts see a ring at
       a fraction of its current.
     - high
     - bias_gen parks nbias, vswing and v_mid (so C1) near their levels while disabled, ties the
       filters to the raw nodes once the mirrors carry current and shorts Rfn, Rfs and the hold
       followers' gate bias until a timer of slow ramps rises (doc/notes/bias-fast-start.md).
       BIAS_WAIT is 512 cycles; at 128 the first count misses start_frequency at every corner (and
       start_vctrl at ss), which the fault bias_wait_quarter plants. The model's search starts from C1 at vdd/2.
     - Bench start (every corner, from the disabled operating point through the counts of b and
       b+1), rows start_frequency and start_vctrl; by hand at the four corner crossings
       (doc/crossings.md).
     - met (start bench, CI run at ec41fae: at worst 2.75% of a band step at ss and vctrl within
       0.12 mV; the fault bias_wait_quarter caught; at the crossings 5.67% at worst, by hand)
   * - 36
     - The duty loop's tracking steps with no hysteresis, so a duty between two codes alternates; the
       first trim stops one code past the reversal in 11 to 16 of 32 channels.
     - high
     - Not in this tree; a rule that keeps the nearer code and tracks with a dead band was built on a
       branch and raised quadrature to 5.65 deg at tt.
     - iq bench over the visited codes; cocotb case of a duty between two codes.
     - open
   * - 37
     - One mismatch seed moves the whole ring by about a fifth through bias_gen's unit diode, and the band
       rows are judged on nominal devices only.
     - high
     - Not in this tree; band rows at the worst of 16 seeds were built on the redesign, where
       band_overlap_seeds was missed.
     - Band rows at the worst of 16 seeds at every corner.
     - open
   * - 38
     - random_jitter 11.70 ps at ss against 4 (CI run at dd10d92).
     - high
     - Not in this tree; the redesign's oscillator at 13 times its current gave 3.17 ps at ss (model
       bench, CI run at 5b760be of that branch).
     - Row random_jitter (bench model at ss).
     - open (pending)
   * - 39
     - Bench time 206.9 CPU minutes against 190, and a slower host took 2.4 times as long; the CI run of
       this tree's circuits on such a host stopped at 120 minutes in the faults' reruns, the model bench
       under the pump fault last.
     - high
     - The lock bench settles for the model's drift within half its row; the loop decks' operating
       points skip gmin stepping; the loop at ff starts at its 2.5 ps step; the pump fault is judged on
       a short bench of the model's pump (row pump_params_current) (doc/notes/ci-fault-phase.md).
     - README bench time.
     - open: clean-clone CI at dd10d92 in 57 minutes on 8 cores, SIGNOFF OPEN, 358.8 CPU minutes
       against 150; at bffb3b1, same circuits, on a machine about 2.1 times slower, 118 minutes and
       767.5 CPU minutes, the loop at ff 92.6 against 25; not run on two cores
   * - 40
     - Quadrature has no real margin: the worst of 16 seeds is a draw; seeds 17 to 32 give 6.03 deg at ss.
     - high
     - Not in this tree; row quadrature_sigma was built on the redesign, where it read 1.85 deg at tt
       against 1.5.
     - Row quadrature_sigma (bench iq, every corner).
     - open
   * - 41
     - Disabled, the oscillator ran at full current: bias_gen parks nbias near its level, nbias is the
       gate of every ring tail, and vco had no enable, so a disabled part drew about 1.3 mW with
       clocks on its outputs.
     - high
     - An enable switch on every leg of the stages, the replica and tune_vi, band bits gated low,
       the converters' inputs pulled to the rails, vc_monitor's string opened
       (doc/notes/ring-disabled-current.md, doc/notes/dse-disabled-current.md,
       doc/notes/vc_monitor-string-disabled.md). Outputs stop at stated levels (datasheet,
       Power-down).
     - Bench disabled (every corner): rows disabled_current and disabled_edges; the fault
       ring_enable_tied_on.
     - met (disabled bench, CI run at 02b7ac8: 19.4, 34.5 and 23.9 uA at tt, ss and ff, 0 edges;
       the fault ring_enable_tied_on caught at 999 uA)
   * - 42
     - Every disable pulled C1 towards ground through the v_mid follower's sink, kicked on through
       Cc, and the park took about 8 us to restore it.
     - high
     - Switches across Rb tie the followers' output gates to their held bias lines, and a pull-up
       on the v_mid and v_hi followers' node a takes enable itself (doc/notes/bias-disable-kick.md).
     - Start bench from the enabled state through each off time: v_mid's and vctrl's largest
       excursion while disabled (printed).
     - met (start bench, CI run at 02b7ac8: vctrl within 0.57, 9.2 and 1.04 mV at tt, ss and ff,
       the ss figure from the 1 us disable as C1 settles towards its park, 0.15 mV over 100 ns at
       ss; v_mid within 9.5, 6.3 and 12.6 mV)
   * - 43
     - A short disable left the fast start half reset, and 100 ns off put the ring 14.4% (tt) and
       24.4% (ss) of a band step off at the first count.
     - high
     - Timers emptied and ties opened within a stated reset time, and a minimum off time of 65
       reference cycles in the sequencer (doc/notes/bias-short-disable.md, doc/logic.md).
     - Start bench from the enabled state with off times of 100 ns, 300 ns, 1 us and the logic's
       minimum (rows start_frequency and start_vctrl at the worst start, reset time printed);
       cocotb case minimum_off_time.
     - met (start bench, CI run at 02b7ac8: at worst 1.76, 2.63 and 1.12% of a band step and 0.059,
       0.156 and 0.116 mV at tt, ss and ff; reset within 56, 116 and 28 ns; cocotb case passed)
   * - 44
     - No row saw 41 to 43.
     - high
     - As 41 and 43.
     - As 41 and 43.
     - met, as 41 and 43
   * - 45
     - Fast devices, slow passives: band 15 ended at 4.00 to 4.12 GHz.
     - medium
     - Band legs 7/14/28/56 fins (doc/notes/vco-band-range-slow-passives.md).
     - Rows band_high_slow_passives, band_low_slow_passives, band_overlap_slow_passives (osc, ff).
     - met (CI run at dd10d92: 4.351 GHz, 1.342 GHz, 30.9%)

Changes made during design
--------------------------

These departures from the plan were made while the blocks were designed. Each one needs the same
review before the next release, and each has a design note. Their figures come from the named
block benches run on the schematic with `signoff sim`.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - What it moves
   * - The pump's cascodes are its switches; there is no separate source-side switch.
     - With a switch below the cascode, the node between two off devices had no DC solution at
       -40 C. Driving the cascode gates between their bias and the off rail leaves no floating node
       and gains the switch's drop, so the window at ss is 0.14 to 0.54 V.
     - Charge per reset pulse is 0.05 to 0.07 fC against 0.002 fC with switches (pump bench).
   * - The PFD's both-high pulse is 85 ps at tt (64 to 115 ps over corners), not 40 ps.
     - The kit flip-flop takes 49 ps from reset to output, so 40 ps cannot be reached with it. The
       reset delay itself is 37 ps.
     - The spur from pump mismatch during the pulse; the edge model must take the width from the
       pfd bench at each corner.
   * - The ring's frequency hardly moves with rscale (ss 0.9 and ff 1.05 of tt), and its swing is
       about 0.2 V, not 0.25 V.
     - The cross-coupled pair and the MOS load capacitance set the delay more than the V/R tail
       current does. The band plan was narrowed to 1.8 to 5.7 GHz at tt, with Kvco 1.6 to 2.1 GHz/V.
     - Bandwidth over corners moves less than the plan assumed; the model must take the measured
       band table and Kvco.
   * - The ring's dummies on stages 2 and 4 are the converter's front end, not whole converters.
     - 88 fewer transistors in the whole-loop deck, which costs about 6 us per transistor and
       iteration.
     - Stage loading of the trim stage is a fixed capacitance on the dummies (iq bench, later).
   * - The PFD's feedback passes through a copy of ref_buf.
     - The divider's last flip-flop gave the feedback a 33 ps edge against 4 ps on the reference, which
       put the locked feedback 10 ps ahead at tt.
     - Four transistors; the static offset at tt is under 5 ps (loop bench). The settle bench's stand-in
       drives the PFD's pin directly, since with the receiver its run stalls on a time step too small.
   * - bias_gen has a fourth level output, v_tune, and three hold followers.
     - Case 17. tune_vi stays on the bypassed tap because the followers' noise, about 0.3 mV rms at tt,
       would reach the ring as vctrl noise.
     - bias_gen's power rises from 54 to 109 uW at tt (bias bench); filter leakage at 125 C rises from
       0.8 to 1.4 nA.
   * - The logic waits 68 cycles after a hold or band change, releases the loop from the level of a passed
       end check, masks alarms after a search that kept its band, and searches again when no lock comes
       within 4096 cycles.
     - The count and the band output lag the sequencer by four cycles; the other three keep a correct lock
       near a window end from searching for ever (case 14).
     - doc/logic.md; the logic bench's cases.
   * - The loop and lock decks run at a 4 ps maximum step, the measured window included, where the plan
       asked for 1.25 ps there.
     - Above 4 ps the deck stalls, and 1.25 ps takes about three times the points of 4 ps. On one
       window of an earlier version of this bench at tt, whose phase still drifted, 2.5 ps and 4 ps gave
       deterministic jitter of 0.10 and 0.28 ps and spurs of -70 and -61 dBc.
     - At 4 ps the loop bench reads 0.05 to 0.11 ps and -83 to -99 dBc over the corners, far inside the
       rows' 5 ps and -33 dBc.
   * - The logic's flow constrains fb_clk at 2000 ps (500 MHz), not at 4.0 GHz over 12.
     - The band search counts the top band at N = 12, 5.92 GHz at ff at 0.15 fF (osc bench), 493 MHz at
       fb_clk.
     - Setup slack in the fb_clk domain is 1.70 ns at the slow corner (flow bench). The Gray-coded handover
       to ref_clk is not timed, since the clocks are asynchronous groups.
   * - The StrongARM's decision passes two inverters into a NOR latch; the latch is not on x and y.
     - A latch on x and y loaded them by the held decision and gave 1 to 3 mV of hysteresis.
     - Offset and its trim (comparator bench), doc/notes/strongarm-latch-hysteresis.md.
   * - Each comparator input of the duty detector carries 20 fF after the chopping switches.
     - The comparator's kickback through the switches moved the offset past the trim's range at 2 of 16
       seeds.
     - The averages' settling (duty_det deck), doc/notes/duty_avg-kickback-offset.md.
   * - The comparator decks run with gear, chgtol=1e-17, trtol=1 and 100 ps steps.
     - Under trap with long steps the runs stopped at the latches.
     - Only the comparator's own decks (comparator, vc_monitor, iq's comparator runs),
       doc/notes/strongarm-time-step.md.
   * - Every bench signs off at 0.3 fF of wire load on every local net; `-D wire_load=0p15` keeps the
       specification's 0.15 fF one setting away.
     - Nothing analog is drawn on ASAP7, so the doubled load stands for the layout.
     - No circuit change was forced. The loop bench's start and window changed (case 26). Every row's
       figure at both loads is in doc/wire_load_report.md.
   * - The lock and loop decks hold pll_core, the top level without the two duty detectors; each
       detector's duty_avg loads its pair of outputs, with 3 fF for the comparator's input pair.
     - The detectors act on nothing in the loop. With them in the deck one Newton iteration took
       3.85 ms at tt, without them 2.55 and 2.97 ms (loop bench at 2b42173, on the tree before
       998582f and at 998582f; the runs shared the machine with four to seven others).
     - The supply power of the loop bench leaves out the detectors' comparators, strobed once in 16 ns.
       The detectors with the ring and buffers run in the iq bench and the duty_det deck.
