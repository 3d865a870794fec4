# bias_gen and loop_filter: hold levels pulled by C1

## Cause

The hold switches put C1 (22 to 34 pF over the corners) straight onto the ladder taps, which had
5 pF on v_mid and v_hi and 1 pF on v_lo. v_lo was also the input of the reference amplifier, so a
hold change moved every current in the block. At ff, with C1 at 0.45 V and the hold closing to
v_mid, v_mid jumped from 0.368 to 0.434 V, v_lo was 17% high for about 30 ns, nbias was still
1.65 mV high after 0.5 us, and the held vctrl was 19 mV off at 300 ns, about 40 MHz of the ring.
The ladder recovers with about 9 kOhm against C1, near 0.3 us, while the band search waits
64 reference cycles after a hold change and then counts.

## Fix

- The ladder taps now drive gates only. The reference amplifier takes tap_lo, and tune_vi takes
  the middle tap through a new port, v_tune.
- v_lo, v_mid and v_hi are class AB followers of the taps. v_mid and v_hi have NMOS inputs, v_lo
  PMOS inputs. The output device on the input stage's side runs at the density of its mirror, so
  the follower has no systematic offset. The other output device takes its DC bias through 5 MOhm
  and follows the first stage through 200 fF, which lets it pull several hundred microamperes
  during a hold step. A series 500 Ohm and 5 pF on each output keeps the follower stable with the
  hold open.
- Each level switches onto vctrl as well as onto C1, so vctrl no longer waits on R and C2. At v_lo
  the NMOS half of the C1 switch and at v_hi the PMOS half carry nearly all the current, so those
  halves have 96 fins. A deck that solves its operating point with the hold closed and only C1
  preset now finds vctrl about three quarters of the way from the preset to the level (R against
  the 1.2 kOhm vctrl switch), so runs that start from a preset must solve with the hold open.
- Two things came up on the way. The followers' own noise on the middle tap was 293 uV rms from
  10 kHz to 100 MHz at tt against 28 uV for the bypassed tap, which is why tune_vi stays on the
  tap. With enable low, the v_lo follower's tail and first-stage output floated, and the disabled
  operating point of the bias bench failed at tt, so both are now pulled to a rail.

## Figures

From the hold bench (`signoff sim signoff/lizard_quad.toml hold --corner C`) and the bias bench,
on the schematic. The settling time is the last time vctrl lies more than 2 mV from the open level,
counted from the hold edge. The 60 pF column comes from a copy of the project with C1 set to
60 pF times cscale and the wait set to 32 cycles; it is not part of the configuration.

| corner | held vctrl error (mV) | settling (cycles) | settling, C1 60 pF (cycles) | reference change (%) | bias_gen power (uW) |
|---|---|---|---|---|---|
| tt | 0.024 | 4.2 | 9.8 | 0.0032 | 108.6 (54.1 before) |
| ss | 0.071 | 9.8 | 21.9 | 0.0024 | 82.8 (40.7 before) |
| ff | 0.015 | 2.2 | 4.7 | 0.0021 | 150.1 (75.0 before) |

Run once outside CI at the crossings, the bench gives 0.014 mV and 6.8 cycles at slow-cold (ss,
0.665 V, -40 C) and 0.067 mV and 4.0 cycles at fast-hot (ff, 0.665 V, 125 C), and the bias bench
starts up at both. The slowest case is from the upper window end to v_lo at ss, where the follower's gain is lowest
and its output is dragged about 80 mV up while C1 discharges. The noise of v_tune is 27.8 uV rms
at tt, as the middle tap had before.

With the hold open, the switches now leak 1.4 nA into the filter at ss with vctrl at 0.22 V and
2.5 nA at fast-hot (ff, 0.665 V, 125 C), against 0.8 and 1.7 nA before (operating points of
bias_gen and loop_filter with vctrl forced, one run each). Against the 80 uA pump this is a static
phase offset near 0.1 ps.
