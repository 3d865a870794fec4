# Replica loop stability at ff

## Cause
At ff, band 0, vctrl 0.22 V, the replica loop oscillated near 1.3 GHz and the ring period
wandered by 10%. At low current and cold the load PMOS runs close to saturation, so the gain from
vbp to the replica node rises tenfold while that node's pole falls to a few hundred MHz. With the
compensation at the amplifier output the loop then has two integrators near crossover. Raising
the compensation from 1 pF to 4 pF only slowed the growth of the oscillation.

## Fix
- Each load is now the PMOS in parallel with 4.7 kOhm (times rscale). The resistor carries about
  half the tail at band 0 and a sixth at band 15, and it caps the node resistance, so the loop
  gain varies by about two across bands and corners and the replica pole stays above 1 GHz.
- Compensation is 4 pF at the amplifier output. The mirror PMOS is 128 fins and the level shifter
  128 fins at 30 uA, which keeps the amplifier output below vdd - 0.1 V at ff, band 0.
- The load PMOS went from 32 to 28 fins so that vbp stays between 0.1 and 0.39 V over bands and
  corners.
