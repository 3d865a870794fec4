# bias_gen: cold start, the start bench and a first fast start

## Cause

- The start bench (benches/start.py, `make start`) runs bias_gen, the hold at v_mid, tune_vi, the
  replica and the stages' bias loads from the disabled operating point through enable and the search
  at N = 16, with BIAS_WAIT read from the RTL. The ring's frequency at each end of the first count and
  of the b and b+1 counts comes from short ring runs at the nbias, vswing, v_tune and vctrl that the
  start-up has reached then, against runs at the enabled operating point.
- On the circuits of this tree (schematic, 0.3 fF, `signoff sim ... start` at each corner) the first
  count comes 1.28 us after enable. The ring does not oscillate at its levels there (nbias about
  0.16 V against 0.369 V at tt), and vctrl stands 331, 312 and 257 mV from its level at tt, ss and ff,
  since C1 waits at vdd while disabled. The error at the counts of b and b+1, 3.4 to 5.0 us after
  enable, is still 0.86 to 22 band steps (ff to ss). These figures counted a ring with no steady
  cycles as 0 GHz.

## What was tried, not in this tree

- Parking while disabled: dividers of 700 kOhm put nbias, vswing and v_mid at their ratios of vdd
  (0.53, 0.643 and 0.5). Switches in series with Rfn and Rfs stay open until the mirrors carry
  current, or the diode and Rsw drain the parked filters. At tt the parked levels were within 0.6, 3.3
  and 1.8 mV.
- Fast start: a 1 uA leg into 0.2 pF marks that the mirrors carry current, and a 1 uA leg into 4 pF
  times about 1.4 us. Meanwhile switches short Rfn, Rfs and the followers' 5 MOhm gate bias.
- Start bench at BIAS_WAIT 256: first count 6.5% of a band step at tt, 11.1% at ss (vswing 1.5 mV low
  on the 0.5 us tail of Rsw and Cfs); vctrl within 1 mV.
- It was not adopted:
  - The start-up transient stopped on a time step too small at the edge of the detector's output:
    at ff 80 ns after enable, and at tt once the followers' bias switch was removed. ngspice named
    the enable pin each time. Larger caps on the gate nodes, shorter steps, trap, gmin and abstol
    did not clear it at every corner. Without rshunt it passed at tt and ss, but the disabled
    operating point then failed at ff.
  - At ss (125 C) the parked v_mid read 0.469 V against 0.333 V: the v_mid follower's 32-fin pull-up
    leaks about 0.8 uA with its gate at vdd.

## Next

The fast start's controls should move slowly, with no logic edge inside the bias solve. The v_mid
follower's pull-up needs cutting off while disabled. vswing needs a faster path than Rsw into 20 pF.
BIAS_WAIT then comes from the start bench at the slowest corner with margin, and the bench's rows and
the fault that guards them follow.
