import os
import resource
import sys

import numpy as np

from benches import blocks, spice
from model import edge

# Points across the control window at which the fresh and committed currents are compared, as the
# model bench's drift figure does.
WINDOW_POINTS = 27


def drift_pct(fresh_pump, fresh_levels, committed):
    """Largest relative difference of the pump currents over the window and of the hold levels."""
    vctrl = np.asarray(fresh_pump["vctrl_v"], dtype=float)
    inside = np.linspace(committed.window[0], committed.window[1], WINDOW_POINTS)
    pairs = []
    for n in committed.pump_up:
        for side, table in (("up_a", committed.pump_up), ("down_a", committed.pump_down)):
            if str(n) not in fresh_pump[side]:
                raise spice.SimulationError(f"pump bench gave no {side} current at N = {n}")
            fresh = np.interp(inside, vctrl, np.asarray(fresh_pump[side][str(n)], dtype=float))
            pairs.append((fresh, np.interp(inside, committed.pump_vctrl, table[n])))
    pairs += [(fresh_levels[name], committed.vc_hold_levels[name]) for name in committed.vc_hold_levels]
    worst = 0.0
    for a, b in pairs:
        a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
        worst = max(worst, float(np.max(np.abs(a - b) / np.abs(b))))
    return 100.0 * worst


def main():
    corner = spice.corner()
    folder = spice.work_dir()
    try:
        committed = edge.load(corner["name"])
        pump, levels = blocks.pump_and_levels(corner, folder)
        figure = drift_pct(pump, levels, committed)
    except (spice.SimulationError, edge.ParameterError, ValueError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        return 1
    for n in sorted(committed.pump_up):
        up, down = (float(np.interp(levels["v_mid"], pump["vctrl_v"], pump[side][str(n)])) for side in ("up_a", "down_a"))
        print(f"n{n}_icp_up_ua = {up * 1e6:.3f}")
        print(f"n{n}_icp_down_ua = {down * 1e6:.3f}")
    print(f"params_drift_pct = {figure:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
