# bias_gen: a short disable left the fast start half reset

## Cause

- Ctp (18 pF) was emptied by a 1-fin Ntpoff, so tp fell from 0.70 to 0.47 V in 100 ns and to 0.11 V
  in 300 ns. Cds (4 pF) was refilled by a 1-fin L40 Npcdsoff, 0.54 V at 100 ns. After a short
  disable the tie from swraw stayed closed while the park was shorted, and the next fast start was
  a partial one.
- The design review measured vswing 7.1 mV high at re-enable, and the ring at the first count 14.4%
  of a band step off at tt and 24.4% at ss after 100 ns off (row start_frequency: at most 10). Two
  register writes about 25 reference cycles apart were enough.

## Fix

- **Analog reset.** Ntpoff has 16 fins and empties Ctp in about 30 ns; Npcdsoff is 4 fins at
  L = 20 nm and refills Cds in about 20 ns. Ncuoff and Npcdoff already empty Cu and fill Cd within
  about 20 and 10 ns.
- **Minimum off time.** The sequencer holds the analog enable low for MIN_OFF + 1 = 65 reference
  cycles (260 ns) after every fall and after reset, whatever the register holds (doc/logic.md,
  cocotb case minimum_off_time). The start bench reads MIN_OFF from the RTL.

## Result

The start bench starts from the enabled operating point through off times of 100 ns, 300 ns, 1 us
and the logic's 260 ns, and judges start_frequency and start_vctrl at the worst of these and the
cold start. It prints the reset time: the time after the fall from which tp and cu stay within 5%
of vdd of ground and cd, cds and bias_gen's vbp within 5% of vdd of vdd.

| corner | reset time | start_frequency, worst start | start_vctrl, worst start |
|---|---|---|---|
| tt | 56.0 ns | 1.72% | 0.059 mV |
| ss | 115.9 ns | 2.68% | 0.156 mV |
| ff | 27.9 ns | 1.10% | 0.116 mV |

These come from `signoff sim signoff/lizard_quad.toml start` at each corner on this tree
(schematic). At ss the 100 ns disable ends before
the reset does (vbp is the last node), and its start is judged with the others. The logic's
minimum off time is 2.2 times the slowest reset.
