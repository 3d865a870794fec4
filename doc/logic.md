# Control logic

The logic under rtl/ is synchronous to the 250 MHz reference, apart from one counter clocked by
fb_clk. It brings the PLL up after enable, picks the oscillator band with vctrl held, closes the
loop, watches for lock and searches again when the loop is lost, when a window alarm comes while
locked, or when div_sel changes. A duty loop trims the offset of each duty comparator during the
band search and then holds the I and Q converters at 50% duty.

| module | function |
|---|---|
| lq_ctrl | top: reset synchroniser, input synchronisers, registered analog controls with their overrides |
| lq_sequencer | bias wait, band search, loop release, lock, re-search |
| lq_band_search | binary search at v_mid, b against b+1, calibration check at v_lo or v_hi |
| lq_fb_counter | fb_clk edge counter, Gray code through a two-flop synchroniser, edges per reference cycle |
| lq_lock_detect | count error over windows of 32 reference cycles |
| lq_duty_loop | comparator strobe and chop, duty loop phase, comparator offset trial bit |
| lq_duty_trim | comparator offset code and converter trim of one output (one for I, one for Q) |
| lq_regs | register block |

## Ports of lq_ctrl

| port | direction | meaning |
|---|---|---|
| ref_clk | in | reference, 250 MHz |
| reset_n | in | asynchronous reset, released through a two-flop synchroniser |
| fb_clk | in | divider output |
| vc_low, vc_high | in | window alarms, synchronised inside |
| duty_i_hi, duty_q_hi | in | duty comparator decisions, synchronised inside |
| enable | out | bias and ring enable, low for at least 65 cycles after each fall and after reset |
| band[3:0] | out | oscillator band |
| div_sel[1:0] | out | 0 for N = 12, 1 for 14, 2 for 16 |
| vc_hold[1:0] | out | 0 loop closed, 1 vctrl at v_mid, 2 at v_lo, 3 at v_hi |
| trim_i[3:0], trim_q[3:0] | out | converter duty trims, offset binary, 8 neutral, a rising code raises the duty |
| cmp_trim_i[3:0], cmp_trim_q[3:0] | out | duty comparator offset trims, offset binary, 8 neutral |
| duty_strobe, duty_chop | out | comparator strobe (reference divided by 4) and chopping phase |
| duty_zero | out | both comparator inputs on the average of clk, for the offset trim |
| reg_write, reg_address[2:0], reg_write_data[7:0] | in | register write, taken on the reference edge |
| reg_read_data[7:0] | out | register read, combinational on reg_address |

Every analog control leaves a flip-flop, so an override never glitches the analog.

## Sequence

| state | code | vc_hold | leaves when |
|---|---|---|---|
| IDLE | 0 | 1 | enable is set and the minimum off time has passed |
| BIAS | 1 | 1 | 512 reference cycles have passed |
| SEARCH | 2 | from the search | the search ends: LOCKING, or FAIL on a calibration failure |
| LOCKING | 3 | 0 | 4 windows in a row count exactly 32: LOCKED, or 4096 cycles without lock: SEARCH |
| LOCKED | 4 | 0 | a window misses by more than 1, or an alarm comes: SEARCH |
| FAIL | 5 | 1 | restart, a div_sel change, an override or enable cleared |
| MANUAL | 6 | 0 | every override is cleared: SEARCH |

A restart or a change of div_sel sends SEARCH, LOCKING, LOCKED and FAIL to a new search.

The analog reset after enable falls empties the timers and opens the ties, which takes some tens
of ns. We therefore keep the analog enable low for MIN_OFF + 1 reference cycles (MIN_OFF = 64, so
65 cycles or 260 ns) after every fall and after reset, whatever the register holds. An off counter
is loaded with MIN_OFF in reset and while enable is high, and counts down while it is low. The
sequencer and the duty loop see the register's enable bit only once the counter is empty, so the
bias wait and the band search start from the edge at which the analog enable rises. A write that
clears enable and sets it again a cycle later still gives the full off time. After reset the two
cycles of the reset synchroniser come on top.

The search holds vctrl at v_mid and waits 64 cycles after each change of band or hold level
before it counts, plus the four cycles by which the count and the band output lag. The binary
search counts 64 cycles a bit and clears the bit on a count above 64. Bands b and b+1 are then
counted over 256 cycles each and the nearer to 256 is kept, b on a tie. Only a search that ends at
band 0 or 15 checks the end: band 0 held at v_lo that still counts fast, or band 15 held at v_hi
that still counts slow, is a calibration failure, and the logic then parks at v_mid in that band.
After a passed check the loop is released from the check level, which lies nearer the lock.

A correct lock in band 0 or 15 can sit past a window end, and its alarm would start the same
search again and again. When a search started by an alarm keeps the band it started from, the
logic masks further alarms (status bit alarm_masked) until the next search for another reason.

The fb_clk count is sampled first on the falling reference edge. The locked loop puts the
feedback edge on the rising reference edge, where the sample would fall either way, while half a
period away the locked count is exact. The synthesis constraints must treat fb_clk as
asynchronous to the reference.

## Duty loop

The duty loop runs on strobes. duty_strobe is the reference divided by 4 (62.5 MHz), and it runs
whenever enable is set. The comparators decide on its rising edge, and each decision passes the
two-flop input synchroniser. The logic reads it at the next rising strobe edge, where every duty
code also changes. By then the chop has moved to the next strobe, so the logic keeps the chop of
each strobe for one strobe. Codes and duty_zero therefore change together with a strobe whose
decision is never used.

| phase | code | duty_zero | duty_chop | leaves when |
|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | a band search starts |
| OFFSET | 1 | 1 | 0 | the offset trim's last bit is decided: READY |
| READY | 2 | 0 | 0 | lock is reported: RUN |
| RUN | 3 | 0 | toggles every strobe | lock is lost: READY |

Every band search restarts the loop: both converter trims go back to 8, and the offset trim runs
again from code 8. Enable cleared returns the loop to IDLE with every code at 8. The offset trim
needs only a running ring, since both comparator inputs sit on one average, so it runs during the
search and ends 144 reference cycles after it starts, long before the search does. The converter
trims need the ring at its locked frequency, so they start at lock. While lock is lost without a
new search (in MANUAL), they hold their codes and resume with a fresh wait.

The offset trim is a successive approximation from the MSB. Each trial code is held for 8 strobes
(128 ns), then one decision sets the bit: a high decision (inp read above inn) clears it. The
comparator trims then stay fixed until the next search.

In RUN each channel waits 8 strobes, then takes decisions in pairs, one strobe with chop 0 and the
next with chop 1, whose decision is inverted. A pair agrees when both say the duty is high (average
of clk above the average of clkb) or both say it is low. The first trim steps the code by one on
every agreeing pair, down for high and up for low, and waits 8 strobes after each step. It ends on
the first disagreeing pair, or on the first agreeing pair that asks for the opposite direction,
which leaves the code where it is. Tracking follows for as long as the loop runs: one step after 4
agreeing pairs in a row in the same direction, with the same wait after a step. A disagreeing pair
clears the count.

| step | reference cycles |
|---|---|
| offset trim, four bits | 144 |
| first trim, per code | 40 |
| first trim, ending pair | 40 |
| tracking step, fastest | 64 |

A code never passes 0 or 15. A step asked beyond an end leaves the code there and sets the
channel's at_end bit, which the next step taken, or a restart, clears. A first trim that runs into
an end stays in the first trim for as long as the pairs keep asking.

Chopping cancels the comparator offset in a pair, but an offset widens the band of duty in which
the two halves of a pair disagree to the offset over 2 vdd. After the offset trim that band is
under one comparator trim step (about 0.2% of duty with 3 mV a code). When no converter code puts
the duty inside it, tracking alternates between the two codes either side of 50%, one step every
64 cycles or more. Both codes are within one converter step of 50%.

## Registers

| address | name | access | bits |
|---|---|---|---|
| 0 | CONTROL | read, write | 0 enable, 2:1 div_sel (reset 2), 3 restart (write 1, reads 0) |
| 1 | STATUS | read | 0 lock, 1 cal_fail, 2 alarm_masked, 6:4 state |
| 2 | READBACK | read | 3:0 band, 5:4 div_sel, 7:6 vc_hold, as driven to the analog |
| 3 | OVERRIDE | read, write | 0 band, 1 vc_hold, 2 div_sel |
| 4 | MANUAL | read, write | 3:0 band (reset 8), 5:4 vc_hold (reset 1), 7:6 div_sel (reset 2) |
| 5 | TRIM | read | 3:0 trim_i, 7:4 trim_q |
| 6 | DUTY | read | 0 duty_i_hi, 1 duty_q_hi (synchronised), 2 at_end of trim_i, 3 at_end of trim_q, 4 trim_i tracking, 5 trim_q tracking, 7:6 duty loop phase |
| 7 | COMPARATOR | read | 3:0 cmp_trim_i, 7:4 cmp_trim_q |

An override replaces that control with the MANUAL field and puts the sequencer in MANUAL, where
the loop is closed unless vc_hold is overridden too and the lock detector keeps running.

## Verification

`python3 -m tb.run` (bench logic of the sign-off) runs the Icarus reset test and the cocotb bench.
The reset test drives every input to a known level with no fb_clk, and counts outputs and register
reads that are still unknown in reset, after its release, after enable and once the search and the
offset trim have started. The cocotb bench closes the loop around the edge model with each
corner's parameter set: every reference cycle it reads band, div_sel and vc_hold, runs the model's
cycle and drives fb_clk at the model's edge times. The bench computes each band's frequency at
v_mid from the model's own held edges and requires the kept band to be the nearest to the target,
or within one fine count of it.

Two models in model/ stand for the analog blocks that the logic reads. Their outputs change 100 ps
after the reference edge, as a clocked comparator's do.

- vc_monitor (model/monitor.py) samples the model's vctrl on each reference edge and trips at the
  levels of the circuit's own divider, 11/35 and 24/35 of vdd. At tt these are the window ends,
  and at ss and ff they sit 11 mV outside and inside them. Each comparator has an input offset
  that adds to vctrl, 0 unless a case sets it.
- duty_det (model/duty.py), one for I and one for Q, takes the converter's duty as
  0.5 + error + step (code - 8), averages vdd duty and vdd (1 - duty) through a 20 ns RC each
  reference cycle, swaps the averages on chop after the RC, puts both comparator inputs on the
  average of clk on duty_zero, and decides on the rising strobe with an offset of its own plus
  3 mV a comparator trim code away from 8.

The duty figures are stand-ins until the duty path has its own bench: a step of 0.5% and these
untrimmed errors and offsets.

| set | I error | Q error | I offset | Q offset |
|---|---|---|---|---|
| tt | +1.8% | -1.2% | +4 mV | -5.5 mV |
| ss | +2.4% | +0.7% | -5 mV | +8 mV |
| ff | -2.3% | -1.6% | +7 mV | +3.5 mV |

model/duty.py also steps the duty loop's rule one strobe at a time (DutyLoop), and model/search.py
uses it for the duty part of reset_to_lock. The duty cases require the logic's comparator codes and
every converter code change, with its reference edge, to match that emulation exactly.

| case | what it checks |
|---|---|
| cold_start, N = 12, 14, 16 at tt, ss, ff | one search, vctrl held through bias wait and search, nearest band, lock held 128 cycles inside the window |
| calibration_fails_fast, calibration_fails_slow | target beyond every band: cal_fail, parked at v_mid in band 0 or 15, no new search |
| loss_of_lock | feedback lost for two windows: search, relock on the same band |
| lock_timeout | no feedback after the release: a new search after 4096 cycles |
| window_alarm | an alarm while locked: one search, same band, alarms masked, a second alarm ignored |
| window_end | at ss, target near the middle of two bands: the correct lock farthest from v_mid, no alarm and no search over 600 cycles |
| temperature_drift | frequency ramp worth 0.165 V of vctrl: a search, a lower band, nearest at the scale of its time |
| divider_change | N = 16 to 12 while locked: one search, nearest band for N = 12 |
| reset_during_search | reset values during reset, idle until enabled, then lock |
| minimum_off_time | enable cleared and set a cycle later while locked, and a reset of one cycle: enable low for exactly 65 cycles after the fall, and 68 from the reset with its cycle and the synchroniser's two on top, idle with no strobe meanwhile, then one rise, the bias wait entered at its edge and one search 512 cycles later, relock on the same band |
| register_overrides | outputs and read-back follow the overrides, control, trim, comparator and duty registers read back, lock on a forced band, search on release |
| duty_trim at tt, ss, ff | offset trim between search start and lock, codes and change times as the rule's emulation, both duties within one step of 50% at the end of the first trim and over 256 locked cycles of tracking, DUTY reads both channels tracking in RUN |
| trim_saturation | errors of -6% and +5.5%, beyond the trim: I runs 9 to 15 and Q 7 to 0 one code at a time, no code moves over the last 200 cycles, both at_end bits set, both still in the first trim |
| comparator_offset | offsets of +20 and -20 mV: comparator codes 1 and 14 as the emulation, duty within one step |
| duty_tracking | trimmed on the ff set, then the I and Q errors drift 1% apart over 1600 cycles: both within one step of 50% throughout, I down and Q up by one to three codes, steps at least 64 cycles apart |
| monitor_offset, 0 and 12 mV | vctrl drifts to 6 mV inside the window's top end: with no offset no alarm and no search; with vc_high's trip moved 12 mV inside, a search within 6 cycles of vctrl passing the moved level, still inside the window |

The planted fault tests/faults/search_keeps_farther.patch makes the search keep the farther of b
and b+1, which the bench must catch. On a patched copy with the duty loop, `python3 -m tb.run`
failed 20 of its 27 cases.

Each new case was also run once against a deliberate slip in a working copy, then restored:

| case | slip | failure |
|---|---|---|
| duty_trim | the chop = 1 decision not inverted | no code moves, so the codes differ from the emulation's at tt, ss and ff |
| trim_saturation | no saturation at 0 and 15 | the codes wrap past the ends (7 and 9 at the end of the run) |
| comparator_offset | offset trim skipped | comparator codes 8 and 8; with the code checks taken out, duties 1.3% and 1.2% off 50% |
| duty_tracking | tracking never steps | duty 1.2% off 50% during the drift |
| monitor_offset | vc_high not read by the sequencer | no alarm at 12 mV |
| monitor_offset | vc_high's trip 10 mV early in the monitor model | a search at 0 mV, and none at the trip level at 12 mV |
| minimum_off_time | enable passed from the register without the off counter | enable low for 1 cycle after the write, 65 expected |
| minimum_off_time | off counter cleared in reset | enable low for 7 cycles from the reset, 68 expected |
