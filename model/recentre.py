import sys

import numpy as np

from model import edge, search
from model import loop as loop_model

CORNER_SCALES = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}   # rscale, cscale
BANDWIDTH_LIMITS = (4e6, 14e6)
MARGIN = 0.2                # on both bandwidth limits
MIN_PHASE_MARGIN = 50.0     # deg
R_GRID = np.arange(2.0e3, 6.01e3, 0.1e3)
C1_GRID = np.arange(10e-12, 60.1e-12, 1e-12)


def picks(params):
    """Band and locked vctrl that the search emulation picks at each N."""
    chosen = {}
    for n, div_sel in ((12, 0), (14, 1), (16, 2)):
        outcome = search.reset_to_lock(params, div_sel)
        if outcome.cal_fail or not outcome.locked:
            raise ValueError(f"{params.corner}: no lock at N = {n}")
        chosen[n] = (outcome.band, params.locked_vctrl(outcome.band, n))
    return chosen


def figures(sets, chosen, r_nominal, c1_nominal):
    """Smallest and largest bandwidth and smallest phase margin over corners and N."""
    bandwidths, margins = [], []
    for corner, params in sets.items():
        rscale, cscale = CORNER_SCALES[corner]
        for n, (band, vctrl) in chosen[corner].items():
            loop = loop_model.measured(params, n, band, vctrl=vctrl, r=r_nominal * rscale, c1=c1_nominal * cscale)
            bandwidths.append(loop_model.closed_loop_bandwidth(loop))
            margins.append(loop_model.phase_margin_deg(loop))
    return min(bandwidths), max(bandwidths), min(margins)


def score(low, high, margin):
    """Worst of the three margins, each as a share of its own target."""
    floor = BANDWIDTH_LIMITS[0] * (1 + MARGIN)
    ceiling = BANDWIDTH_LIMITS[1] * (1 - MARGIN)
    return min(low / floor - 1, 1 - high / ceiling, margin / MIN_PHASE_MARGIN - 1)


def main(corners):
    sets = {corner: edge.load(corner) for corner in corners or CORNER_SCALES}
    chosen = {corner: picks(params) for corner, params in sets.items()}
    for corner, bands in chosen.items():
        for n, (band, vctrl) in bands.items():
            params = sets[corner]
            print(f"{corner} N = {n}: band {band}, vctrl {vctrl:.4f} V, "
                  f"Kvco {params.kvco(band, vctrl) / 1e9:.3f} GHz/V, "
                  f"Icp {np.mean(params.pump_currents(n, vctrl)) * 1e6:.1f} uA")

    r_now, c1_now = 4e3, 28e-12
    print("today: bw %.2f to %.2f MHz, pm %.1f deg" % scaled(figures(sets, chosen, r_now, c1_now)))
    best = None
    for r in R_GRID:
        for c1 in C1_GRID:
            result = figures(sets, chosen, r, c1)
            value = score(*result)
            if best is None or value > best[0]:
                best = (value, r, c1, result)
    value, r, c1, result = best
    print(f"proposed: R = {r / 1e3:.1f} kOhm, C1 = {c1 * 1e12:.0f} pF, C2 = {c1 * 1e11:.1f} pF")
    print("proposed: bw %.2f to %.2f MHz, pm %.1f deg" % scaled(result))
    print(f"worst margin share {value:.3f}")
    return 0


def scaled(result):
    low, high, margin = result
    return low / 1e6, high / 1e6, margin


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
