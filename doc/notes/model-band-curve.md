# Model band curve between the window ends

## Cause
The first fit took each band's frequency at the window ends and at v_mid and passed a parabola
through the three points. In band 8 at tt the parabola gave 1.70 GHz/V at the locked vctrl, but
a vctrl step of 20 mV around that point gave 1.795 GHz/V, and forced runs at 0.3425 and 0.3625 V
gave 1.82 GHz/V. tune_vi is a degenerated pair, so the fine current bends over towards both
window ends and the gain is highest near v_mid. Three points cannot show that, and the model's
bandwidth came out about 5% low.

## Fix
The model bench now runs every band at five points (both window ends, v_mid and the two points
halfway between) and the model passes a monotone cubic through them. In band 8 at tt the curve
gives 1.797 GHz/V against 1.797 GHz/V from the step (model bench, tt). To keep the bench inside
its time, each ring run measures two cycles after two left out, which agrees with the last 19
cycles of a 40-cycle run within 0.021% in band 0, 0.013% in band 8 and 0.002% in band 15 (tt).
