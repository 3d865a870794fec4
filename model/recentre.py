import sys

import numpy as np

from model import edge, search
from model import loop as loop_model

CORNER_SCALES = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}   # rscale, cscale
BANDWIDTH_LIMITS = (4e6, 14e6)
MARGIN = 0.2                # on both bandwidth limits
MIN_PHASE_MARGIN = 50.0     # deg
R_GRID = np.arange(2.0e3, 6.01e3, 0.1e3)
C1_GRID = np.arange(24e-12, 52.1e-12, 4e-12)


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


def main(corners):
    sets = {corner: edge.load(corner) for corner in corners or CORNER_SCALES}
    chosen = {corner: picks(params) for corner, params in sets.items()}
    for corner, bands in chosen.items():
        for n, (band, vctrl) in bands.items():
            params = sets[corner]
            print(f"{corner} N = {n}: band {band}, vctrl {vctrl:.4f} V, "
                  f"Kvco {params.kvco(band, vctrl) / 1e9:.3f} GHz/V, "
                  f"Icp {np.mean(params.pump_currents(n, vctrl)) * 1e6:.1f} uA")

    floor = BANDWIDTH_LIMITS[0] * (1 + MARGIN)
    ceiling = BANDWIDTH_LIMITS[1] * (1 - MARGIN)
    low, high, margin = figures(sets, chosen, 4e3, 28e-12)
    print(f"today (4.0 kOhm, 28 pF): bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, phase margin {margin:.2f} deg")
    print(f"for each C1, the R with the best phase margin and the bandwidth within {floor / 1e6:.1f} to "
          f"{ceiling / 1e6:.1f} MHz:")
    for c1 in C1_GRID:
        best = None
        for r in R_GRID:
            low, high, margin = figures(sets, chosen, r, c1)
            if low >= floor and high <= ceiling and (best is None or margin > best[3]):
                best = (r, low, high, margin)
        if best is None:
            print(f"  C1 {c1 * 1e12:.0f} pF: none")
            continue
        r, low, high, margin = best
        flag = "" if margin >= MIN_PHASE_MARGIN else f" (under {MIN_PHASE_MARGIN:.0f} deg)"
        print(f"  C1 {c1 * 1e12:.0f} pF: R {r / 1e3:.1f} kOhm, bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
              f"phase margin {margin:.2f} deg{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
