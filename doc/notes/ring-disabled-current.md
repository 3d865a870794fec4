# ring: the oscillator ran while the part was disabled

## Cause

- Since the fast start, bias_gen parks nbias near its level while disabled, and nbias is the gate of
  every ring tail and band leg, of the replica amplifier's tail and of tune_vi's reference. vco and
  pll_core had no enable of their own, so a disabled part kept its ring, converters and buffers
  running: the design review measured 1.58 mA and clk_i at 3.52 GHz at tt, 2.94 mA at ff.
- The converters' self-biased inverters also sat at their trip points with the ring stopped, 66 to
  94 uA each (operating point of the whole IP with enable low, by hand, before the fix).

## Fix

- **Tails.** Every leg on nbias or vfine has an enable switch: the fixed and fine legs of each
  stage and of the replica, the replica amplifier's tail, the level shifter's sink and tune_vi's
  reference. The band legs already had switches, and the ring takes the band bits through pass
  gates that hold them low while disabled. We did not switch nbias itself, since a switch between
  nbias and its filter capacitor adds its own noise above the filter's corner, and the parked nbias
  is what the fast start needs.
- **Converters.** dse pulls each front's input gates to the rails while disabled, so clk_i and
  clk_q stop high and clk_ib and clk_qb low. fb_clk stops at the level the divider holds.
- **vc_monitor.** Its level string opens at its foot while disabled
  (doc/notes/vc_monitor-string-disabled.md).

## Switch size

The switches sit in the tail path, so they take headroom from the legs. We sized them on a ring
deck of our own at band 8 and at the start bench's settled levels (tt, schematic): with no switch
the ring ran at 3.9615 GHz; switches of the leg's fins gave 3.9328 GHz (-0.72%), twice its fins
3.9600 GHz and four times 3.9922 GHz (+0.77%, 19 mV across the fixed leg's switch, 64 mV across the
band switches). We kept four times. The model's parameter sets were then regenerated from the
model bench at tt, ss and ff, and on their band tables the nearest band for 4.0 GHz at v_mid is
clear at every corner: band 8 at -7.8 MHz against band 9 at +213 MHz at tt, 9 at -30 against 10 at
+164 at ss, 7 at -81 against 8 at +158 at ff. Before, the ff table had bands 7 and 8 at -117 and
+118 MHz.

## Result

The disabled bench (benches/disabled.py) holds every block of lizard_quad, each cell instance on a
supply of its own, runs the ring from enable through a fall of enable with the reference running,
and takes the operating point with enable and the reference low. The figures are in the datasheet.
