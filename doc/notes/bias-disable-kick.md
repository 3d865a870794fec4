# bias_gen: every disable moved C1 through the v_mid follower

## Cause

- When enable falls, cu falls and Npaoff lifts the v_mid follower's node a to vdd. Cc (200 fF)
  kicked gn up with it, and gn's only DC path was Rb (5 MOhm), so the 32-fin sink pulled v_mid, and
  C1 and C2 through the closed hold, towards ground: the design review measured v_mid at 0.27 V
  10 ns after the fall and 8 mV at 80 ns (tt). The 350 kOhm park brings it back in about 8 us.
- The v_lo follower has the mirror image of this path, gp pulled down through Cc.

## First attempt: clamps to the rails

gn clamped to vss and gp to vdd while disabled. The clamps' off-state leakage flows into the 5 MOhm
nodes while enabled, and start_vctrl read 0.97 mV at ss (start bench, schematic), against 0.155 mV
without them.

## Second attempt: switches across Rb

Nngnoff ties gn to nbuf, and Npgpoff ties gp to pbuf, across Rb. nbuf and pbuf are held at the
rails while disabled by Nnbufoff and Npbufoff (4 fins each, against the followers' kicks). Rb
carries no DC current, so the open switches leak nothing that moves the followers. The kick through
Cc now went the other way: gn's fall pulled a down from 441 to 200 mV (probe at tt), and the 32-fin
pull-up lifted v_mid until cu fell 10 to 25 ns later. With the start bench's short disables
(schematic, from the enabled operating point) v_mid rose by 88.9, 52.6 and 123.6 mV and vctrl by
78.5, 46.8 and 109.3 mV at tt, ss and ff.

## Fix

A second pull-up on a, Npaon, takes the inverted enable itself, so a rises as gn falls. One fin at
L = 40 nm left vctrl 2.46 mV off at ff; two fins at L = 20 nm give the figures below (start bench,
the largest excursion over the off times of 100 ns, 260 ns, 300 ns and 1 us).

| corner | v_mid | vctrl |
|---|---|---|
| tt | 9.5 mV | 0.57 mV |
| ss | 9.2 mV | 9.2 mV |
| ff | 12.6 mV | 1.04 mV |

v_mid's excursion is a short pulse on the follower's own node. At ss vctrl's figure comes from the
1 us disable and grows with the off time, because C1 then settles towards the parked level; over
the 100 ns disable it moves by 0.15 mV. The v_lo and v_hi followers are not parked: their ladder
taps rise to vdd while disabled and the outputs follow, and the hold connects neither to C1 then.

Npaon loads node a and leaks into it at 125 C: on the model bench at ss the hold settles in
14.5 ns against 13.5 ns before, and v_mid sits 0.4 mV lower (0.3330 V against 0.3335 V), which
moved model_params_current to 7.4% at ss in the clean-clone CI run of cf23067. The ss parameter set
was regenerated from `signoff sim signoff/lizard_quad.toml model --corner ss` on this tree.
