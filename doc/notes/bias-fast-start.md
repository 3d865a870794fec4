# bias_gen: cold start, the start bench and the fast start

## Cause

- The start bench (benches/start.py, `make start`) runs bias_gen, the hold at v_mid, tune_vi, the
  replica and the stages' bias loads from the disabled operating point through enable and the search
  at N = 16, with BIAS_WAIT read from the RTL. The ring's frequency at each end of the first count and
  of the b and b+1 counts comes from short ring runs at the nbias, vswing, v_tune and vctrl that the
  start-up has reached then, against runs at the enabled operating point.
- On the circuits of this tree (schematic, 0.3 fF, `signoff sim ... start` at each corner) the first
  count comes 1.28 us after enable. The ring does not oscillate at its levels there (nbias about
  0.16 V against 0.369 V at tt). vctrl stands 331, 312 and 257 mV from its level at tt, ss and ff,
  since C1 waits at vdd while disabled. At the counts of b and b+1, 3.4 to 5.0 us after enable, the
  error is still 0.86 to 22 band steps (ff to ss). These figures count a ring with no steady cycles
  as 0 GHz.

## First attempt: logic gates in the bias

- Parking dividers of 700 kOhm and a fast start driven by a detector inverter, a nand and a timer
  inverter inside bias_gen.
- At BIAS_WAIT 256 it reached 6.5% of a band step at tt and 11.1% at ss.
- The start-up transient stopped on a time step too small at the detector's edge: at ff 80 ns after
  enable, and at tt once one switch was removed. ngspice named the enable pin each time. Larger caps,
  shorter steps, trap, gmin and abstol did not clear it at every corner.

## Second attempt: slow ramps, not in this tree

- **Design:**
  - The same dividers park nbias, vswing and v_mid while disabled; at tt they land within 0.9, 3.4
    and 0.5 mV.
  - Switches in series with Rfn and Rfs stay open until the mirrors carry current.
  - cu (1 uA into 1 pF) and cd (half the unit diode into 0.5 pF) mark that current. PMOS pairs
    short Rfn, Rfs and the followers' 5 MOhm gate bias from cd's fall, and fade out as a timer (1 uA
    into 9 pF) rises.
  - The v_mid follower's pull-up stays off until cu rises.
- **Start bench:** it ran at every corner with rshunt at 1 GOhm; at 10 GOhm the disabled operating
  point failed at tt. At BIAS_WAIT 512 the first count read 2.36, 1.82 and 2.81% of a band step at
  tt, ss and ff, with vctrl within 0.40 mV. At 128, a planted quarter of the wait, vctrl stood
  55.1 mV off at ss.
- **At 125 C the parked v_mid reads 0.13 V high.** The off v_lo and v_hi hold switches, with
  0.3 V across them, leak into C1. The fast start brings it back within 1.4 us.
- **Clean-clone CI of 644ee73 (stopped in its faults):** the start rows were met at every corner
  (same figures). Three rows failed at ff:
  - model_params_current 8.09%: the replica pole was measured at band 8, not band 7.
  - loop_window_held 2.098 ps against 2: the loop now locks in band 8 at 0.311 V, 56 mV below v_mid.
    The committed set has band 7 at 0.426 V, 58 mV above. The two bands lie almost equally far from
    v_mid at ff, and the new bias_gen moves the ring by about 0.2% there (band_high 5.873 against
    5.885 GHz).
  - The iq bench stopped on seed 9: its duty still moved 0.104% ten cycles after a code change.

## Next

- The 0.2% move at ff comes with nbias 0.125 mV and vswing 0.25 mV lower on the enabled operating
  point (osc deck, band 7 at vdd - 0.22 V: 4.1453 against 4.1362 GHz). The parking dividers' off
  switches are the likely path: one off NMOS has 0.37 to 0.47 V across it. Stacking each switch
  made the osc deck's operating point fail at ff, since a node between two off devices is
  undetermined there. Without the nbias and vswing dividers the move halves (4.1415 GHz, nbias 0.05
  and vswing 0.13 mV low), but the start fails: nbias starts from 0 V, and the PMOS-only fast
  switches cannot pull it up against the diode's 10 uA. The ring does not oscillate at the first count
  at tt and ff, and reads 2.5 band steps off at ss. Dividers that leak less, or parking that does not
  hang on the filter nodes, come next.
- Make the loop bench's preset correct vctrl as well as C1 after the hold's release, far from v_mid.
- Regenerate the ff parameter set.
- Let the iq bench's code runs carry on while the duty still moves.
- Then the second attempt, its rows start_frequency and start_vctrl, and the fault bias_wait_quarter
  can land.
