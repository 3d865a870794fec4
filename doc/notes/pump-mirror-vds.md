# Charge pump: down current 19% low from the input mirror

## Cause

The first pump took its 10 uA into a plain diode-connected NMOS and mirrored it into the down legs.
The diode sits at Vds = Vgs (about 0.33 V), while a leg source sits at the edge of saturation under its
cascode (about 0.1 V). In the L = 40 nm devices at that bias the current still depends on Vds, so the
eight legs gave 65 uA at tt instead of 80 uA, and 54 uA instead of 67 uA at slow-cold.

## Fix

The input leg is now a copy of one down leg: the unit source with its gate at ibias and the unit
cascode at vcn above it, with ibias taken from the cascode drain. The mirror then sees the legs' own
Vds, and the pump bench reads 80.1 uA at tt and 66.6 uA at ss and slow-cold.
