# vco: mismatch moves the ring by tens of percent

## Cause
At tt, at the band and vctrl that give 4.0 GHz without mismatch (band 8, 0.3813 V), seeds 1 to 11
of the iq bench's mismatch ran the ring from 3.04 GHz (seed 7) to 4.71 GHz (seed 3). Mismatch in
one block at a time, with the rest nominal (1 ns runs of the iq deck, schematic, with the converter
before its trim moved into the self-bias and RC loads standing in for the detectors):

| mismatched | seed 7 (GHz) | seed 3 (GHz) |
|---|---|---|
| every block | 3.04 | 4.72 |
| replica_bias | 3.31 | 4.47 |
| bias_gen | 3.58 | 4.22 |
| bias_gen's diode Nd alone | 3.43 | 3.83 |
| tune_vi | 4.15 | 4.09 |
| the four delay cells | 4.10 | 4.05 |

The replica's half-cell and tail set the swing that every stage copies, and Nd (2 fins, 10.6 mV
sigma) sets nbias, the gate of every tail leg, so their offsets reach the frequency almost whole.
Each band leg is mismatched on its own, so the share also differs from band to band: seed 16 ran
11% fast in band 8 and 3% fast in band 6.

## Fix
None in the circuits yet. The loop's band search absorbs the spread as long as the bands reach
it, and the band rows are judged without mismatch. The iq bench therefore finds each seed's band
and vctrl of 4.0 GHz: a reading at the corner's band with vctrl at v_mid scales the model's band
table, the band nearest 4.0 GHz at v_mid on the scaled table is kept, and vctrl moves until the
ring runs within 1% of 4.0 GHz. A band whose own share would need vctrl beyond the control window
gives way to its neighbour. Seed 7 at ff read 2.76 GHz in band 7 at v_mid and 4.28 GHz in band
15 at v_mid, the band the scaled table picked, and locked in band 14 at 0.3248 V (iq bench at ff).
