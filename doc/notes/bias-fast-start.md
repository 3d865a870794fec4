# bias_gen: cold start, the start bench and the fast start

## Cause

- The start bench (benches/start.py, `make start`) runs bias_gen, the hold at v_mid, tune_vi and the
  replica from the disabled operating point through enable and the search at N = 16, with BIAS_WAIT
  read from the RTL. The four stages' gates load nbias, vbp and vfine as capacitance. The ring's
  frequency at each end of the first count and of the b and b+1 counts comes from short ring runs at
  the nbias, vswing, v_tune and vctrl that the start-up has reached then, against runs at the
  enabled operating point.
- On the fourth release's bias_gen (schematic, 0.3 fF, `signoff sim ... start` at each corner) the
  first count comes 1.28 us after enable. The ring does not oscillate at its levels there (nbias
  about 0.16 V against 0.369 V at tt). vctrl stands 331, 312 and 257 mV from its level at tt, ss and
  ff, since C1 waits at vdd while disabled. At the counts of b and b+1, 3.4 to 5.0 us after enable,
  the error is still 0.86 to 22 band steps (ff to ss). These figures count a ring with no steady
  cycles as 0 GHz.

## First attempt: logic gates in the bias

- Parking dividers of 700 kOhm and a fast start driven by a detector inverter, a nand and a timer
  inverter inside bias_gen.
- At BIAS_WAIT 256 it reached 6.5% of a band step at tt and 11.1% at ss.
- The start-up transient stopped on a time step too small at the detector's edge: at ff 80 ns after
  enable, and at tt once one switch was removed. ngspice named the enable pin each time. Larger
  caps, shorter steps, trap, gmin and abstol did not clear it at every corner.

## Second attempt: slow ramps, switches on the filter nodes

- **Design:** the same dividers, switched at both ends, on nbias, vswing and v_mid. Switches in
  series with Rfn and Rfs stayed open until the mirrors carried current. cu (1 uA into 1 pF) and cd
  (half the unit diode into 0.5 pF) mark that current. PMOS pairs from the raw nodes shorted Rfn,
  Rfs and the followers' 5 MOhm gate bias from cd's fall, and faded out as a timer (1 uA into 9 pF)
  rose. The v_mid follower's pull-up stays off until cu rises. BIAS_WAIT 512.
- **Start bench:** 2.36, 1.82 and 2.81% of a band step at tt, ss and ff, vctrl within 0.40 mV.
- **Clean-clone CI of 644ee73 (stopped in its faults): three misses at ff.** The ring ran 0.24% slow
  there, and the loop bench, whose bands 7 and 8 sat 115 and 120 MHz either side of 4.0 GHz at
  v_mid, took band 8 at 0.311 V: loop_window_held 2.098 ps against 2, and model_params_current 8.09%
  (the replica pole measured at the other band). The iq bench stopped on seed 9, whose duty still
  moved after a code change; its code runs now carry on while it moves.

## Why the ring moved

- On the enabled operating point at ff nbias stood 0.126 mV and vswing 0.25 mV low (schematic, op of
  bias_gen alone by hand). With the benches' rshunt of 1 GOhm raised to 1 TOhm in that op, the
  second attempt's nbias and vswing equal the fourth release's to 0.5 uV, and so do this tree's: the
  devices' own leakage moves them by less. rshunt draws V/1 GOhm from every node, the devices' inner
  nodes included, about 0.4 nA at nbias. Each device on nbias or vswing added that through Rfn or
  Rfs, and each node on swraw through Rsw.
- The sensitivity, fitted to two osc runs at ff by hand (schematic; the second attempt, and a step
  towards this tree): about 1.2e-3 % of the ring a microvolt of nbias and 2.7e-4 % a microvolt of
  vswing. The loop bench keeps band 7 at ff while the ring moves by less than about 0.06%.

## Third attempt: the design of 6d38f4e

- **Parking.** The nbias divider hangs from enb behind one switch, so that enabled it sits at 0 V
  and draws nothing. The vswing divider hangs from on behind one switch and sits at vdd. The v_mid
  divider is switched at both ends; v_mid is a follower's output and moves by tens of microvolts.
- **Ties.** Rfn and Rfs hang from the divider taps. A PMOS tie from nraw and from swraw, gated by
  cd, closes once the mirrors carry current. The divider's switch and the rshunt of the tap's nodes
  then draw from the raw node, not through the filter's resistor.
- **Fast start.** One PMOS on each filter, gated by the timer tp, parks the filter node while
  disabled and shorts Rfn or Rfs from the tie's closing until tp has risen; it fades out as tp
  rises. nbias and vswing each carry one device, as the pull-down and pull-up they replace did.
- **Enabled operating point at ff** (schematic, runs by hand on the circuits of 6d38f4e): nbias 16
  uV and vswing 50 uV below the fourth release's (op of bias_gen alone, rshunt 1 GOhm). osc at ff:
  band 7's high end 4.1440 against 4.1453 GHz (-0.03%). The loop bench at ff (`signoff sim ... loop
  --corner ff`) took band 7 again, 116.8 and 118.7 MHz either side of 4.0 GHz.
- **Disabled current:** the three dividers draw about 1 uA each: bias_gen takes 3.05, 2.71 and 3.97
  uA at tt, ss and ff while disabled (schematic, op of bias_gen alone by hand at ec41fae), where the
  fourth release's took 0.07 uA at tt.

## At the corner crossings

- The design of 6d38f4e met both rows at the sign-off corners (CI run at 6d38f4e: at worst 3.56% of
  a band step at ff). Run by hand at the four crossings of doc/crossings.md (schematic, 0.3 fF,
  `signoff sim ... start --corner ss --at temp=-40` and so on), it missed start_frequency at two of
  them:

| crossing | start_frequency (% of a band step) | start_vctrl (mV) |
|---|---|---|
| slow devices, -40 C | 16.69 | 0.621 |
| fast devices, 125 C, 0.665 V | 1.15 | 0.060 |
| slow devices, fast passives | 1.99 | 0.011 |
| fast devices, slow passives | 23.58 | 0.942 |

- **Cause, nbias:** the divider parks nbias at 0.53 vdd, but the diode's level runs from 0.346 V
  (fast devices, slow passives) to 0.398 V (slow devices, fast passives). The park was 43 mV high at
  fast devices with slow passives. The short fades as tp rises, and what it left settled through Rfn
  and Cfn, 2.3 us there: nbias stood 1.05 mV high at the first count (start deck by hand; 0.18 mV
  with the timer below).
- **Cause, vswing:** tied to swraw as soon as cd fell, the parked vswing followed swraw's dip of 80
  to 120 mV while the mirrors start, stood 13 mV low at 0.3 us, and came back through Rsw into Cfs
  (0.72 us there); 1.26 mV low at the first count. swraw itself, without Cfs, is back within about 1
  mV by 0.5 us.
- **Fix (ec41fae):** the timer's capacitor is 18 pF in place of 9, so the short holds twice as long,
  and vswing's tie is gated by cds, half the unit diode into 4 pF, which falls about 0.4 us after
  cd. The enabled operating point is the same to 1 uV (op of bias_gen alone at tt, ss and ff), and
  osc at ff gives the same band 7 high end, 4.1440 GHz.
- **After the fix** (schematic, by hand, ec41fae): 5.67, 1.21, 0.64 and 5.24% of a band step at the
  four crossings in the order of the table, vctrl within 0.234 mV.
- At the sign-off corners the counts of b and b+1 now read up to 1.9% at ss, against 0.81 before:
  while the short still conducts, nbias sits at nraw, 60 uV above the settled level, which carries
  rshunt's drop through Rfn.

## Results (schematic, 0.3 fF, clean-clone CI run at ec41fae)

| figure | tt | ss | ff |
|---|---|---|---|
| first count, % of a band step | 1.78 | 2.75 | 1.14 |
| count of b, % of a band step | 0.94 | 1.87 | 0.21 |
| count of b+1, % of a band step | 0.63 | 1.62 | 0.09 |
| vctrl at the first count, mV | 0.039 | 0.104 | 0.117 |
| planted BIAS_WAIT 128 (fault, worst count) | 12.67%, 1.36 mV | 13.59%, 53.4 mV | 11.55%, 0.23 mV |

Rows start_frequency (at most 10% of a band step) and start_vctrl (at most 2 mV) are met at every
corner, and at the four crossings by hand (above). The fault bias_wait_quarter fails start_frequency
at every corner and start_vctrl at ss. The CI run at 6d38f4e, before the timing of the crossings'
fix, read 0.69, 0.81 and 3.56% at worst and vctrl within 0.40 mV. A variant without the fast short
on Rfs, run by hand (`signoff sim ... start --corner ss`), gave 10.22% at the first count at ss: the
vswing park is 1.4 mV off there and settles through Rfs alone.
