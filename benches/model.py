import json
import os
import resource
import sys
import time
import tomllib

import numpy as np

from benches import blocks, measure, spice
from benches import noise as noise_decks
from benches import ring_noise
from model import edge, search
from model import loop as loop_model
from model import noise as noise_model

LIMITS = "signoff/lizard_quad.limits.toml"
JITTER_FIGURE = "model.rj_ps"
PARAMS_FILE = "model_params.json"
NOISE_FILE = "phase_noise.json"
DIV_SELS = {12: 0, 14: 1, 16: 2}
GUESS_POLE_HZ = 300e6       # used by the search only, before the steps give the pole


# MEASURE AND FIT

def measure_blocks(corner, folder):
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    loop_filter = blocks.filter_values(netlist, corner["rscale"], corner["cscale"])
    pump, levels = blocks.pump_and_levels(corner, folder)
    width = blocks.pfd_width(corner, folder)
    delay = blocks.divider_delay(corner, folder)
    settle, hold_cases = blocks.hold_settling(corner, folder, levels)
    bands = blocks.band_table(corner, folder, levels["v_mid"])
    vdd = corner["vdd"]
    data = {
        "corner": corner["name"],
        "generated": "by the model bench (benches/model.py) from block simulations at this corner",
        "runs": [f"signoff sim signoff/lizard_quad.toml model --corner {corner['name']}"],
        "vdd": vdd,
        "window": [blocks.WINDOW_EDGE, vdd - blocks.WINDOW_EDGE],
        "hold": {**levels, "settle_s": settle},
        "filter": {key: loop_filter[key] for key in ("r_ohm", "c1_f", "c2_f")},
        "pump": pump,
        "pfd": {"both_high_s": width},
        "ring": {"vctrl_v": bands["vctrl_v"], "band_hz": bands["band_hz"], "replica_pole_hz": GUESS_POLE_HZ},
        "divider": {"delay_s": delay},
    }
    extra = {"filter": loop_filter, "hold_cases": hold_cases, "ring_nudged_runs": bands["nudged_runs"],
             "ring_longer_runs": bands["longer_runs"]}
    return data, extra


def fit_step(corner, folder, params, band, n):
    """Replica lag and local gain from a vctrl step around the locked vctrl of a band."""
    vctrl = params.locked_vctrl(band, n)
    if vctrl is None:
        raise spice.SimulationError(f"band {band} cannot reach {n} times the reference")
    return {"band": band, "n": n, "vctrl_v": vctrl, **blocks.ring_step(corner, folder, band, vctrl, f"step_{n}")}


def pump_and_hold_pairs(vctrl, up, down, levels, committed):
    """Fresh and committed pump currents on 27 points across the committed window at each N, and
    the hold levels. up and down map N to currents over vctrl."""
    inside = np.linspace(committed.window[0], committed.window[1], 27)
    pairs = [(levels[k], committed.vc_hold_levels[k]) for k in committed.vc_hold_levels]
    for n in committed.pump_up:
        for fresh, kept in ((up, committed.pump_up), (down, committed.pump_down)):
            pairs.append((np.interp(inside, vctrl, fresh[n]), np.interp(inside, committed.pump_vctrl, kept[n])))
    return pairs


def largest_pct(pairs):
    """Largest relative difference over pairs of values or arrays, in percent."""
    worst = 0.0
    for a, b in pairs:
        a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
        if a.shape != b.shape:
            return float("inf")
        worst = max(worst, float(np.max(np.abs(a - b) / np.abs(b))))
    return 100.0 * worst


def drift_pct(fresh, committed):
    """Largest relative difference between two parameter sets, in percent."""
    pairs = [
        (fresh.band_hz, committed.band_hz),
        (fresh.reset_width_s, committed.reset_width_s),
        (fresh.divider_delay_s, committed.divider_delay_s),
        (fresh.replica_pole_hz, committed.replica_pole_hz),
        (fresh.hold_settle_s, committed.hold_settle_s),
        (fresh.r, committed.r),
        (fresh.c1, committed.c1),
        (fresh.c2, committed.c2),
    ]
    if set(fresh.pump_up) != set(committed.pump_up) or set(fresh.vc_hold_levels) != set(committed.vc_hold_levels):
        return float("inf")
    pairs += pump_and_hold_pairs(fresh.pump_vctrl, fresh.pump_up, fresh.pump_down, fresh.vc_hold_levels, committed)
    return largest_pct(pairs)


# LOOP FIGURES

STEP_PS = 40.0
STEP_CYCLES = 300


def edge_against_linear(params, n, band):
    """Largest difference of the edge model's and the linear model's error after a reference
    step, as a share of the step."""
    loop = edge.EdgeLoop.in_lock(params, band, DIV_SELS[n])
    loop.shift_reference(STEP_PS * 1e-12)
    references = [loop.time + STEP_PS * 1e-12]
    feedback = []
    for _ in range(STEP_CYCLES):
        feedback += loop.run_reference_cycle()
        references.append(loop.time)
    times, errors = measure.phase_errors(np.array(references), np.array(feedback))
    linear = -loop_model.phase_error(loop_model.measured(params, n, band), times - times[0], STEP_PS * 1e-12, 0.0)
    return 100 * np.max(np.abs(errors - linear)) / (STEP_PS * 1e-12)


def run(corner, folder, every_corner=False):
    start = time.time()
    data, extra = measure_blocks(corner, folder)
    first = edge.Params.from_dict(data)

    # band search on the measured table at every N
    outcomes = {n: search.reset_to_lock(first, DIV_SELS[n]) for n in DIV_SELS}
    failed = [n for n, outcome in outcomes.items() if outcome.cal_fail or not outcome.locked]
    if failed:
        raise spice.SimulationError(f"the model does not lock at N = {failed}")
    # The replica lag is taken in the band that the search picks at N = 16.
    step = fit_step(corner, folder, first, outcomes[16].band, 16)
    if not step["lag_s"] > 0:
        raise spice.SimulationError(f"replica lag {step['lag_s']:.3g} s is not positive")
    data["ring"]["replica_pole_hz"] = 1.0 / (2 * np.pi * step["lag_s"])
    data["ring"]["step"] = {key: float(value) for key, value in step.items()}
    params = edge.Params.from_dict(data)
    with open(os.path.join(folder, PARAMS_FILE), "w") as handle:
        json.dump(data, handle, indent=1)

    # the sequence again with the fitted replica pole, for the lock figures
    outcomes = {n: search.reset_to_lock(params, DIV_SELS[n]) for n in DIV_SELS}
    if outcomes[16].band != step["band"] or any(outcome.cal_fail or not outcome.locked for outcome in outcomes.values()):
        raise spice.SimulationError("the search with the fitted replica pole ends elsewhere")

    # figures at every N
    low, high = params.window
    rows = {}
    for n, outcome in outcomes.items():
        vctrl = params.locked_vctrl(outcome.band, n)
        loop = loop_model.measured(params, n, outcome.band, vctrl=vctrl)
        rows[n] = {
            "band": outcome.band,
            "vctrl": vctrl,
            "margin": min(vctrl - low, high - vctrl),
            "bw": loop_model.closed_loop_bandwidth(loop),
            "pm": loop_model.phase_margin_deg(loop),
            "icp": loop.icp,
            "kvco": loop.kvco,
            "lock_s": outcome.reset_to_lock_s,
            "duty_s": outcome.duty_s,
            "searches": outcome.searches,
            "nearest_end": outcome.nearest_end,
            "agreement": edge_against_linear(params, n, outcome.band),
        }

    print(f"bw_min_mhz = {min(r['bw'] for r in rows.values()) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(r['bw'] for r in rows.values()) / 1e6:.3f}")
    print(f"pm_min_deg = {min(r['pm'] for r in rows.values()):.2f}")
    print(f"window_margin_mv = {min(r['margin'] for r in rows.values()) * 1e3:.2f}")
    print(f"reset_to_lock_us = {max(r['lock_s'] for r in rows.values()) * 1e6:.3f}")
    print(f"duty_trim_us = {max(r['duty_s'] for r in rows.values()) * 1e6:.3f}")
    for n, r in rows.items():
        print(f"n{n}_band = {r['band']}")
        print(f"n{n}_vctrl_v = {r['vctrl']:.4f}")
        print(f"n{n}_bw_mhz = {r['bw'] / 1e6:.3f}")
        print(f"n{n}_pm_deg = {r['pm']:.2f}")
        print(f"n{n}_icp_ua = {r['icp'] * 1e6:.2f}")
        print(f"n{n}_kvco_ghz_per_v = {r['kvco'] / 1e9:.4f}")
        print(f"n{n}_reset_to_lock_us = {r['lock_s'] * 1e6:.3f}")
        print(f"n{n}_duty_trim_us = {r['duty_s'] * 1e6:.3f}")
        print(f"n{n}_searches = {r['searches']}")
        print(f"n{n}_pull_in_window_margin_mv = {r['nearest_end'] * 1e3:.1f}")
        print(f"n{n}_edge_against_linear_pct = {r['agreement']:.2f}")
    print(f"replica_pole_mhz = {params.replica_pole_hz / 1e6:.1f}")
    print(f"step_kvco_ghz_per_v = {step['kvco_hz_per_v'] / 1e9:.4f}")
    print(f"step_kvco_table_ghz_per_v = {params.kvco(step['band'], 0.5 * (step['vctrl_before_v'] + step['vctrl_after_v'])) / 1e9:.4f}")
    print(f"pfd_both_high_ps = {params.reset_width_s * 1e12:.2f}")
    print(f"divider_delay_ps = {params.divider_delay_s * 1e12:.2f}")
    print(f"hold_settle_ns = {params.hold_settle_s * 1e9:.1f}")
    for name, case in extra["hold_cases"].items():
        print(f"{name}_left_after_wait_pct = {100 * case['left_after_wait']:.1f}")
    for key in ("v_lo", "v_mid", "v_hi"):
        print(f"{key}_v = {params.vc_hold_levels[key]:.4f}")
    print(f"filter_r_kohm = {params.r / 1e3:.3f}")
    print(f"filter_c1_pf = {params.c1 * 1e12:.3f}")
    print(f"ring_nudged_runs = {extra['ring_nudged_runs']}")
    print(f"ring_longer_runs = {extra['ring_longer_runs']}")
    print(f"model_wall_s = {time.time() - start:.1f}")

    try:
        committed = edge.load(corner["name"])
    except edge.ParameterError as error:
        raise spice.SimulationError(f"no committed parameter set to compare with: {error}") from None
    print(f"params_drift_pct = {drift_pct(params, committed):.2f}")

    if every_corner or corner["name"] in jitter_corners():
        random_jitter(corner, folder, params, outcomes[16].band)
    else:
        print(f"random jitter estimate not run at {corner['name']}, where no row judges it "
              "(bench noise_corners runs it)")


# RANDOM JITTER
# The estimate takes about as long as the rest of the bench, so it runs only at the corners where
# its row is judged; the bench noise_corners (make noise-corners) runs it at the others.

def jitter_corners():
    with open(LIMITS, "rb") as handle:
        rows = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("figure") == JITTER_FIGURE]
    if len(rows) != 1:
        raise spice.SimulationError(f"{LIMITS}: {len(rows)} rows judge {JITTER_FIGURE}")
    return set(rows[0].get("corners", ("tt", "ss", "ff")))


def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rounded(values):
    return [float(f"{value:.5g}") for value in values]


def random_jitter(corner, folder, params, band):
    """Phase noise by source at 4.0 GHz, shaped by the loop at N = 16, and the rms jitter.

    An estimate: ngspice has no periodic noise analysis, so the ring's own part comes from its
    impulse sensitivity and the rest from .noise at the locked operating point.
    """
    start = cpu_s()
    vctrl = params.locked_vctrl(band, 16)
    loop = loop_model.measured(params, 16, band, vctrl=vctrl)
    ring = ring_noise.ring_phase_noise(corner, folder, band, vctrl)
    gains = noise_decks.node_gains(corner, folder, band, vctrl)
    nodes = noise_decks.bias_noise(corner, folder, band, vctrl)
    pump = noise_decks.pump_noise(corner, folder, vctrl, params.reset_width_s)

    f = noise_model.grid()
    free = {"ring": noise_model.ring(f, ring["white_rad2_hz"], ring["flicker_rad2_hz2"])}
    for name, source in nodes.items():
        density = noise_model.on_grid(f, source["frequency_hz"], source["v2_hz"])
        free[name] = noise_model.node(f, gains[source["node"]], density)
    free["filter"] = noise_model.filter_resistor(loop, f, corner["temp"])
    pump_density = noise_model.on_grid(f, pump["frequency_hz"], pump["a2_hz"])
    result = noise_model.estimate(loop, f, 16 * loop_model.F_REF, free, pump_density)

    print(f"rj_ps = {result['rj_s'] * 1e12:.3f}")
    for name, share in result["share_pct"].items():
        print(f"rj_{name}_pct = {share:.1f}")
    for name, alone in result["rj_alone_s"].items():
        print(f"rj_{name}_alone_ps = {alone * 1e12:.3f}")
    ring_1mhz = noise_model.ring(1e6, ring["white_rad2_hz"], ring["flicker_rad2_hz2"])
    print(f"ring_l_1mhz_dbc_hz = {noise_model.dbc_hz(ring_1mhz):.1f}")
    print(f"ring_f0_ghz = {ring['f0_hz'] / 1e9:.4f}")
    print(f"ring_white_rad2_hz = {ring['white_rad2_hz']:.4g}")
    print(f"ring_flicker_rad2_hz2 = {ring['flicker_rad2_hz2']:.4g}")
    print(f"ring_kick_linearity_pct = {ring['kick_linearity_pct']:.2f}")
    for node in ("nbias", "vswing", "vfine", "vbp"):
        print(f"gain_{node}_ghz_per_v = {gains[node] / 1e9:.3f}")
    for name, source in nodes.items():
        rms = np.sqrt(noise_model.integrate(f, noise_model.on_grid(f, source["frequency_hz"], source["v2_hz"])))
        print(f"noise_{source['node']}_{name}_uv = {rms * 1e6:.2f}")
    print(f"pump_duty_pct = {100 * pump['duty']:.2f}")
    print(f"ring_noise_spice_cpu_s = {ring['spice_cpu_s']:.1f}")
    print(f"noise_spice_cpu_s = {cpu_s() - start:.1f}")

    record = {
        "corner": corner["name"],
        "bench": "model",
        "folder": os.path.relpath(os.path.abspath(folder)),
        "from": "model: the ring's impulse sensitivity and .noise of pump and bias at the corner",
        "band": band,
        "vctrl_v": vctrl,
        "ring": {"f0_hz": ring["f0_hz"], "white_rad2_hz": ring["white_rad2_hz"],
                 "flicker_rad2_hz2": ring["flicker_rad2_hz2"],
                 "by_group": {name: [float(value) for value in pair] for name, pair in ring["by_group"].items()}},
        "rj_ps": result["rj_s"] * 1e12,
        "share_pct": result["share_pct"],
        "gains_hz_per_v": {node: gains[node] for node in ("nbias", "vswing", "vfine", "vbp")},
        "loudest_devices_pct": {**{name: source["loudest"] for name, source in nodes.items()},
                                "pump": pump["loudest"]},
        "node_by_block_pct": {source["node"]: source["node_by_block_pct"] for source in nodes.values()},
        "f_hz": rounded(f),
        "curves": {name: {kind: rounded(curve[kind]) for kind in ("open", "closed")}
                   for name, curve in result["curves"].items()},
        "closed_total": rounded(result["total"]),
    }
    with open(os.path.join(folder, NOISE_FILE), "w") as handle:
        json.dump(record, handle, indent=1)


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        run(corner, folder, every_corner="noise-corners" in sys.argv[1:])
    except (spice.SimulationError, edge.ParameterError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
