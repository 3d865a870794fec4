# Ring stage gain and swing

## Cause
The first delay cell had only the input pair and the PMOS triode loads. With the 0.25 V swing set
by the replica, its differential gain at the balance point stayed near 1.8 for every size we tried
(input pair 32 to 768 fins, loads 8 to 256 fins). The input pair also rides high: its gates reach
vdd, so the tail sits near 0.45 V and the on side cannot fall much below 0.55 V. The ring
oscillated with 0.08 to 0.12 V of swing and did not start at every band.

## Fix
- A cross-coupled NMOS pair of half the input pair's fins shares the tail. It raises the gain
  well above the 1.4 a four-stage ring needs, and with the load resistors the swing at tt is
  about 0.2 V. Fully switched, it pulls on the low side as the input device does, so the
  half-cell replica holds a copy of both at vdd.
- The nodes were far too fast (near 40 GHz at sensible currents), so each output carries a
  200-fin NMOS gate as capacitance. A gate, not a filter capacitor, so the frequency does not move
  with cscale.
- The ring does not reach the replica's low level at speed. Its low level is 0.49 to 0.55 V at tt,
  not vdd - 0.25 V.
