# vco: quadrature of a seed with a strong tail in stage 1

## Cause
The iq bench at tt gave seed 16 a quadrature error of -5.62 deg (limit 5) at its band 7 and
0.441 V, after trim. Mismatch in one group at a time, with the rest nominal (2.5 ns runs of the iq
deck at the seed's band, vctrl and chosen codes, schematic; these short runs read -6.29 deg with
every device mismatched and +0.62 deg with none):

| mismatched | quadrature error (deg) |
|---|---|
| the tail legs of the four delay cells | -4.59 |
| every device but those tail legs | -1.32 |
| stage 1's tail legs alone | -3.55 |
| stage 1's input pair, loads or cross pair alone | +0.53 to +1.23 |
| converters, buffers, prescalers | -0.86 to +0.63 |

In stage 1 the fixed tail leg Nfix (19 fins) drew -11.6 mV, 3.4 sigma, and the fine leg Nfine
(9 fins) -9.2 mV, so stage 1 runs on more current than the others and its edges reach the I
converter early. The input pairs, sized for quadrature with 64 fins, contribute little.

## Fix
None yet. The tail legs carry the stage currents with 3 to 24 fins each; quadrature needs them
matched as the input pairs are, or a phase trim, which the specification leaves to later work. The
row stays on the pending list with this seed's figure.
