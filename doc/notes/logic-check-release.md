# Band search: release through v_mid after the end check

## Cause

The first band search put vc_hold back to v_mid at the end of every calibration check, passed or
failed, and the sequencer released the loop on the next cycle. In the logic bench's window-end case
(band 15, target reached at 0.49 V with v_hi at 0.50 V, model parameters of the edge model's tests)
vctrl went from 0.500 V at the check to 0.400 V in that one cycle at v_mid, so the loop started
90 mV from its lock instead of 10 mV. It still locked, but later.

## Fix

After a passed check the search leaves vc_hold at the check level and the loop is released from
there. Only a failed check returns to v_mid, where the logic parks.
