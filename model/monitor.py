import math


class VcMonitor:
    """vc_monitor: two clocked comparators on vctrl, sampled on the reference edge.

    Each comparator's input offset adds to vctrl, so a positive offset makes vc_high trip early
    and vc_low trip late.
    """

    def __init__(self, levels, offset_low=0.0, offset_high=0.0):
        low, high = (float(level) for level in levels)
        values = (low, high, float(offset_low), float(offset_high))
        if not all(math.isfinite(value) for value in values):
            raise ValueError("vc_monitor levels and offsets must be finite")
        if not low < high:
            raise ValueError(f"vc_monitor levels {low} and {high} are not in order")
        self.low, self.high = low, high
        self.offset_low, self.offset_high = float(offset_low), float(offset_high)
        self.vc_low = self.vc_high = False

    def sample(self, vctrl):
        """Decisions on a reference edge, held until the next one."""
        if not math.isfinite(vctrl):
            raise ValueError(f"vctrl {vctrl} is not finite")
        self.vc_low = vctrl + self.offset_low < self.low
        self.vc_high = vctrl + self.offset_high > self.high
        return self.vc_low, self.vc_high
