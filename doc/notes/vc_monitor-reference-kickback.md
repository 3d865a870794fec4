# vc_monitor: kickback on v_hi

## Cause

vctrl sits on the loop filter's C2 (3.6 pF), but v_lo and v_hi come from bias_gen's followers,
whose output is about 0.5 kOhm at the comparators' speed (the follower and its series 500 Ohm
and 5 pF). Each strobe pulls charge out of both comparator inputs, and the level dropped while
vctrl held, so the alarms tripped early. With nominal devices at tt the vc_high trip lay
6.7 mV below v_hi, ramping up and down. vc_low, on the stronger PMOS-input follower, showed
no such error.

## Fix

Each level reaches its comparator through 10 kOhm and 2 pF inside vc_monitor. The capacitor
holds the level through the decision and the kick is undone at the next precharge, so the
resistor carries no mean current. With nominal devices at tt every trip then lies within 1.4 mV
of its level, on a ramp of 2 mV a strobe.
