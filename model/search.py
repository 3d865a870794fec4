from dataclasses import dataclass, field, replace

from model import duty, edge

MIN_OFF = 64
BIAS_WAIT = 512
HOLD_WAIT = 64
COARSE = 64
FINE = 256
LOCK_WINDOW = 32
LOCK_WINDOWS = 4
MAX_SEARCHES = 4
MAX_LOCK_CYCLES = 4096      # after release, per search


@dataclass
class Outcome:
    band: int
    cal_fail: bool
    locked: bool
    cycles: int                             # reference cycles from reset to lock (or to the end)
    searches: int
    vctrl: float                            # at the end
    nearest_end: float                      # V, closest approach to a window end while pulling in
    counts: list = field(default_factory=list)   # (band, vc_hold, cycles, count) of every count
    duty_cycles: int = 0                    # from lock until both first duty trims are over
    duty_settling: duty.Settling = None

    @property
    def duty_s(self):
        return self.duty_cycles * edge.T_REF

    @property
    def reset_to_lock_s(self):
        """Reset to lock with the band and the duty trims settled."""
        return (self.cycles + self.duty_cycles) * edge.T_REF


class Sequencer:
    """The start-up sequence and band search of the logic, run on the edge model."""

    def __init__(self, params, div_sel, hold_wait=HOLD_WAIT, frequency_scale=1.0, start_vctrl=0.0):
        self.params = params
        self.hold_wait = hold_wait
        self.loop = edge.EdgeLoop(params, band=0, div_sel=div_sel, vc_hold=1)
        self.loop.frequency_scale = frequency_scale
        # the filter starts at start_vctrl and the hold pulls it to v_mid during the bias wait
        self.loop.v_c1 = self.loop.vctrl = self.loop.v_ring = start_vctrl
        self.cycles = 0
        self.counts = []
        self.nearest_end = float("inf")

    # STEPS

    def wait(self, cycles):
        for _ in range(cycles):
            self.loop.run_reference_cycle()
        self.cycles += cycles

    def count(self, cycles):
        edges = 0
        for _ in range(cycles):
            edges += len(self.loop.run_reference_cycle())
        self.cycles += cycles
        self.counts.append((self.loop.band, self.loop.vc_hold, cycles, edges))
        return edges

    def settle_and_count(self, cycles, band=None, vc_hold=None):
        self.loop.set_controls(band=band, vc_hold=vc_hold)
        self.wait(self.hold_wait)
        return self.count(cycles)

    # BAND SEARCH

    def search(self):
        """Binary search at v_mid, then b against b+1; returns (band, cal_fail)."""
        self.search_start = self.cycles
        self.loop.set_controls(vc_hold=1)
        band = 0
        for bit in (8, 4, 2, 1):
            band |= bit
            if self.settle_and_count(COARSE, band=band) > COARSE:
                band &= ~bit

        fine = {band: self.settle_and_count(FINE, band=band)}
        if band < 15:
            fine[band + 1] = self.settle_and_count(FINE, band=band + 1)
        kept = min(fine, key=lambda b: (abs(fine[b] - FINE), b))
        if kept != self.loop.band:
            self.loop.set_controls(band=kept)
            self.wait(self.hold_wait)

        cal_fail = False
        if kept == 0:
            cal_fail = self.settle_and_count(COARSE, vc_hold=2) > COARSE
        elif kept == 15:
            cal_fail = self.settle_and_count(COARSE, vc_hold=3) < COARSE
        if cal_fail:
            self.loop.set_controls(vc_hold=1)
        return kept, cal_fail

    # LOCK

    def lock(self):
        """Release the hold and count windows; True once locked, False on a time-out.

        Window alarms act only once locked, so they play no part here. The nearest approach
        of vctrl to a window end while the loop pulls in is kept.
        """
        low, high = self.params.window
        self.loop.set_controls(vc_hold=0)
        good = 0
        for _ in range(MAX_LOCK_CYCLES // LOCK_WINDOW):
            edges = 0
            for _ in range(LOCK_WINDOW):
                edges += len(self.loop.run_reference_cycle())
                self.cycles += 1
                self.nearest_end = min(self.nearest_end, self.loop.vctrl - low, high - self.loop.vctrl)
            good = good + 1 if edges == LOCK_WINDOW else 0
            if good == LOCK_WINDOWS:
                return True
        return False


def reset_to_lock(params, div_sel, hold_wait=HOLD_WAIT, frequency_scale=1.0, duty_params=None):
    """Reset, bias wait, band search and lock detection, searching again after a time-out, then
    the duty trims (the corner's set unless duty_params is given).

    The comparator offset trims start with the last search and end long before it does; the
    converter trims start at lock.
    """
    duty_params = duty_params or duty.load(params.corner)
    # while disabled bias_gen parks v_mid, and C1 with it, at vdd/2
    sequencer = Sequencer(params, div_sel, hold_wait, frequency_scale, start_vctrl=params.vdd / 2)
    # enable rises MIN_OFF + 1 cycles after reset, and until then the analog part is off
    enabled = MIN_OFF + 1
    sequencer.cycles += enabled
    sequencer.wait(BIAS_WAIT)
    for searches in range(1, MAX_SEARCHES + 1):
        band, cal_fail = sequencer.search()
        locked = not cal_fail and sequencer.lock()
        if cal_fail or locked:
            break
    outcome = Outcome(band=band, cal_fail=cal_fail, locked=locked, cycles=sequencer.cycles, searches=searches,
                      vctrl=sequencer.loop.vctrl, nearest_end=sequencer.nearest_end, counts=sequencer.counts)
    if locked:
        # the duty loop's strobes count from the analog enable
        settling = duty.settle(duty_params, restart=sequencer.search_start - enabled, lock=sequencer.cycles - enabled)
        outcome.duty_settling = replace(
            settling, offset_end=settling.offset_end + enabled, end=settling.end + enabled,
            changes=[(cycle + enabled, name, code) for cycle, name, code in settling.changes])
        outcome.duty_cycles = outcome.duty_settling.end - sequencer.cycles
    return outcome
