import resource
import sys

import numpy as np

from benches import blocks, spice
from benches.model import largest_pct, pump_and_hold_pairs
from model import edge


def drift_pct(pump, levels, committed):
    """Largest relative difference of the pump currents over the window and of the hold levels."""
    if set(map(str, committed.pump_up)) - set(pump["up_a"]) or set(map(str, committed.pump_up)) - set(pump["down_a"]):
        raise spice.SimulationError("the pump bench gave no current at some N of the committed set")
    up = {n: np.asarray(pump["up_a"][str(n)], dtype=float) for n in committed.pump_up}
    down = {n: np.asarray(pump["down_a"][str(n)], dtype=float) for n in committed.pump_up}
    return largest_pct(pump_and_hold_pairs(np.asarray(pump["vctrl_v"], dtype=float), up, down, levels, committed))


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
