# bias_gen: disabled state held current and would not solve

## Cause

- The first ladder had a PMOS switch at the top and an NMOS switch at the bottom. With enable low
  both were off, the taps floated, and the disabled operating point failed at slow-cold.
- With the ladder switched at the top only, v_lo and vx sat at 0 V while disabled, so both inputs
  of the amplifier's PMOS pair were fully on. Current ran from vdd through the vbp pull-up, Npb, the
  tail node and Npa into the NMOS load. At ff -40 C this path latched: the load mirror pulled vbp
  down against the pull-up, the mirrors half turned on and the block drew 18.6 uW with enable low.
  Pulling oa to ground instead left a 13.6 uA path through the same pair.

## Fix

The ladder is switched at the bottom only (Nld, 12 fins), so the taps rise to vdd while disabled.
Npb then sees its gate at vdd and is off, and the amplifier's load returns to ground through Npa and
the diode without a path from vbp. Rl4 is 0.4 kOhm short to account for the switch. The disabled
supply power is now 1.4 nW to 0.12 uW over the seven corners we ran, with nbias at 0 V and vswing
at vdd.
