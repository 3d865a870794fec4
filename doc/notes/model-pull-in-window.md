# vctrl leaves the window while the loop pulls in

## Cause
When the band search releases the hold, the reference and feedback edges are at an arbitrary
phase, so the pump runs for up to a whole reference period each cycle until the phase is caught.
Each such pulse drives vctrl through R and C2 well away from the C1 voltage, and how far it goes
depends on the phase at release. In the model bench's emulation (model, parameter sets of this
release, today's filter) vctrl came closest to the window's ends, or went beyond them, as follows.

| corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 43 mV beyond | 52 mV beyond | 4 mV beyond |
| ss | 26 mV beyond | 28 mV beyond | 67 mV beyond |
| ff | 83 mV inside | 31 mV beyond | 95 mV inside |

The locked vctrl then sits 51 to 94 mV inside the window, so the excursion is over within the
pull-in. A window alarm that started a new search during pull-in would keep the loop from locking.

## Fix
The model's search emulation lets vc_low and vc_high act only once the loop is locked, and the
logic must do the same. The figures stay printed by the model bench as nN_pull_in_window_margin_mv.
