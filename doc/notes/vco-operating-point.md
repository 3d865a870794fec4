# Oscillator bench operating point

## Cause
- Forcing stage 1 apart with `.ic` (0.7 and 0.45 V) made the transient operating point fail at
  most bands. With a 50 mV split it failed at some bands only.
- The MOS capacitors on the ring outputs have inner drain nodes with no DC path once gmin is
  stepped down, and ngspice reported a singular matrix.
- tspc_div2 after div_buf has dynamic nodes with no unique DC solution. With it in the deck a
  third of the 32 operating points failed, and each failed one cost about 5 s.

## Fix
- The ring is started by a step through 1 fF onto s1p (with 1 fF to a DC level on s1n for
  balance). It starts within the first cycle.
- `.options rshunt=1e12` on the bench deck.
- div_buf is loaded with 0.5 fF in place of the prescaler in the osc bench.
