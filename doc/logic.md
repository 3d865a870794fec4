# Control logic

The logic under rtl/ is synchronous to the 250 MHz reference, apart from one counter clocked by
fb_clk. It brings the PLL up after enable, picks the oscillator band with vctrl held, closes the
loop, watches for lock and searches again when the loop is lost, when a window alarm comes while
locked, or when div_sel changes. The duty-correction loop is not built yet: its ports exist, the
trims sit at the neutral code 8, and the comparator strobe and chopping phase already run.

| module | function |
|---|---|
| lq_ctrl | top: reset synchroniser, input synchronisers, registered analog controls with their overrides |
| lq_sequencer | bias wait, band search, loop release, lock, re-search |
| lq_band_search | binary search at v_mid, b against b+1, calibration check at v_lo or v_hi |
| lq_fb_counter | fb_clk edge counter, Gray code through a two-flop synchroniser, edges per reference cycle |
| lq_lock_detect | count error over windows of 32 reference cycles |
| lq_regs | register block |

## Ports of lq_ctrl

| port | direction | meaning |
|---|---|---|
| ref_clk | in | reference, 250 MHz |
| reset_n | in | asynchronous reset, released through a two-flop synchroniser |
| fb_clk | in | divider output |
| vc_low, vc_high | in | window alarms, synchronised inside |
| duty_i_hi, duty_q_hi | in | duty comparator decisions, synchronised inside |
| enable | out | bias and ring enable |
| band[3:0] | out | oscillator band |
| div_sel[1:0] | out | 0 for N = 12, 1 for 14, 2 for 16 |
| vc_hold[1:0] | out | 0 loop closed, 1 vctrl at v_mid, 2 at v_lo, 3 at v_hi |
| trim_i[3:0], trim_q[3:0] | out | duty trims, held at 8 |
| duty_strobe, duty_chop | out | comparator strobe (reference divided by 4) and chopping phase |
| reg_write, reg_address[2:0], reg_write_data[7:0] | in | register write, taken on the reference edge |
| reg_read_data[7:0] | out | register read, combinational on reg_address |

Every analog control leaves a flip-flop, so an override never glitches the analog.

## Sequence

| state | code | vc_hold | leaves when |
|---|---|---|---|
| IDLE | 0 | 1 | enable is set |
| BIAS | 1 | 1 | 256 reference cycles have passed |
| SEARCH | 2 | from the search | the search ends: LOCKING, or FAIL on a calibration failure |
| LOCKING | 3 | 0 | 4 windows in a row count exactly 32: LOCKED, or 4096 cycles without lock: SEARCH |
| LOCKED | 4 | 0 | a window misses by more than 1, or an alarm comes: SEARCH |
| FAIL | 5 | 1 | restart, a div_sel change, an override or enable cleared |
| MANUAL | 6 | 0 | every override is cleared: SEARCH |

A restart or a change of div_sel sends SEARCH, LOCKING, LOCKED and FAIL to a new search.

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

## Registers

| address | name | access | bits |
|---|---|---|---|
| 0 | CONTROL | read, write | 0 enable, 2:1 div_sel (reset 2), 3 restart (write 1, reads 0) |
| 1 | STATUS | read | 0 lock, 1 cal_fail, 2 alarm_masked, 6:4 state |
| 2 | READBACK | read | 3:0 band, 5:4 div_sel, 7:6 vc_hold, as driven to the analog |
| 3 | OVERRIDE | read, write | 0 band, 1 vc_hold, 2 div_sel |
| 4 | MANUAL | read, write | 3:0 band (reset 8), 5:4 vc_hold (reset 1), 7:6 div_sel (reset 2) |
| 5 | TRIM | read | 3:0 trim_i, 7:4 trim_q |
| 6 | DUTY | read | 0 duty_i_hi, 1 duty_q_hi |

An override replaces that control with the MANUAL field and puts the sequencer in MANUAL, where
the loop is closed unless vc_hold is overridden too and the lock detector keeps running.

## Verification

`python3 -m tb.run` (bench logic of the sign-off) runs the Icarus reset test and the cocotb bench.
The reset test drives every input to a known level with no fb_clk, and counts outputs and register
reads that are still unknown in reset, after its release and after enable. The cocotb bench
closes the loop around the edge model with each corner's parameter set: every reference cycle it
reads band, div_sel and vc_hold, runs the model's cycle, drives fb_clk at the model's edge times
and sets vc_low and vc_high from the model's vctrl against the window ends. The bench computes
each band's frequency at v_mid from the model's own held edges and requires the kept band to be
the nearest to the target, or within one fine count of it.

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
| register_overrides | outputs and read-back follow the overrides, control, trim and duty registers read back, lock on a forced band, search on release |

The planted fault tests/faults/search_keeps_farther.patch makes the search keep the farther of b
and b+1, which the bench must catch.
