# iq bench: trim codes measured before they had settled

## Cause
The first iq bench stepped both trims through all 16 codes in one transient, two cycles a code,
with the switches aligned to the edges of clk_i. The converters' inputs are AC-coupled and bias
themselves through their feedback resistor, so their bias kept moving for a few ns after the ring
started. Seed 9 at tt needed I's code 15, which that run measured 3.3 ns after the start: 50.06%
there and 49.93% in the final run at the same code, 0.13% apart against the bench's 0.1%.

The converter's trim then moved into the first stage's self-bias, through 500 kOhm. A code change
now settles like the bias does: on the deck without mismatch at tt, I's duty after a change from
code 8 to 9 read 50.10, 50.32, 50.43, 50.53 and 50.58% in the first five cycles and 50.60% from the
sixth on. Sixteen codes at ten cycles each would take 40 ns a seed, near 20 CPU minutes a corner.

## Fix
The bench follows the duty loop a code at a time. Each code run carries on from the state at the
end of the one before, waits 10 cycles after the codes change and measures 4. It fails when the two
cycles before the measured ones read more than 0.1% from them. Only the codes the loop visits are
measured, and the last run, at the codes where the first trim ended, gives the trimmed duty and the
quadrature. A wait of 7 cycles left seed 6 at ss still 0.103% off, and one of 5 cycles left seed
13 at ff 0.153% off, so the wait is 10 cycles at every corner, as in the trim bench.
