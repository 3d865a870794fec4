import glob
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import loop, measure, spice

BUILD = os.path.join("build", "signoff")
OUT = os.path.join("doc", "plots")
WINDOW_EDGE = 0.22


def figures(log_path):
    """Lines 'name = number' of a bench's log."""
    values = {}
    with open(log_path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def run_folder(bench, corner):
    """Newest run folder of a bench at a corner, from signoff sim or signoff run."""
    pattern = os.path.join(BUILD, "*", "spec", bench, corner)
    folders = sorted(glob.glob(pattern), key=os.path.getmtime)
    if not folders:
        raise FileNotFoundError(f"no run of bench {bench} at {corner} under {BUILD}")
    return folders[-1]


# TUNING CURVES

def tuning(path):
    corners = {"tt": 0.7, "ss": 0.665, "ff": 0.735}
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.6), sharey=True)
    for axis, (corner, vdd) in zip(axes, corners.items()):
        values = figures(os.path.join(run_folder("osc", corner), "command.log"))
        ends = [WINDOW_EDGE, vdd - WINDOW_EDGE]
        for band in range(16):
            low = values.get(f"band_{band:02d}_low_ghz")
            high = values.get(f"band_{band:02d}_high_ghz")
            if low is None or high is None:
                raise KeyError(f"osc at {corner} printed no ends for band {band}")
            axis.plot(ends, [low, high], color=plt.cm.viridis(band / 15), linewidth=1)
        axis.axhspan(2.85, 4.2, color="0.9", zorder=0)
        axis.set_title(f"{corner}, {vdd} V")
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("output (GHz)")
    fig.suptitle("Band ends over the control window (osc bench, schematic; lines join the two ends)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# LOCK TRANSIENT

def lock(path):
    folder = run_folder("lock", "tt")
    waves = spice.read_raw(os.path.join(folder, "lock.raw"))
    level = 0.35
    ref = measure.crossings(waves["time"], waves["v(xdut.ref)"], level)
    printed = figures(os.path.join(folder, "command.log"))
    if "hold_release_ns" not in printed:
        raise KeyError(f"lock at tt printed no hold_release_ns in {folder}")
    release = printed["hold_release_ns"] * 1e-9 + loop.EDGE
    fb = loop.after_start(measure.crossings(waves["time"], waves["v(xdut.fb)"], level), ref, release)
    ref_times, errors = measure.phase_errors(ref, fb)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(ref_times * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhline(0, color="0.6", linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    bottom.plot(waves["time"] * 1e9, waves["v(vctrl)"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    fig.suptitle("Whole transistor loop settling at 4.0 GHz, tt (lock bench, schematic)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# PHASE NOISE

NOISE_FILE = "phase_noise.json"


def noise_record(path):
    """The model bench's phase-noise curves of one run, checked for every part the plot uses."""
    with open(path) as handle:
        record = json.load(handle)
    for key in ("corner", "bench", "folder", "rj_ps", "f_hz", "curves", "closed_total", "share_pct"):
        if key not in record:
            raise KeyError(f"{path} has no {key}")
    size = len(record["f_hz"])
    curves = [record["closed_total"]]
    curves += [curve[kind] for curve in record["curves"].values() for kind in ("open", "closed")]
    for values in [record["f_hz"]] + curves:
        array = np.asarray(values, dtype=float)
        if array.shape != (size,) or not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise ValueError(f"{path}: a curve is not {size} positive numbers")
    return record


def phase_noise(path, folder):
    record = noise_record(os.path.join(folder, NOISE_FILE))
    f = np.asarray(record["f_hz"])
    fig, axis = plt.subplots(figsize=(8, 5))
    for index, (name, curve) in enumerate(sorted(record["curves"].items())):
        color = plt.cm.tab10(index)
        label = f"{name} ({record['share_pct'][name]:.0f}%)"
        axis.semilogx(f, 10 * np.log10(np.asarray(curve["closed"]) / 2), color=color, label=label)
        axis.semilogx(f, 10 * np.log10(np.asarray(curve["open"]) / 2), color=color, linestyle=":", linewidth=1)
    axis.semilogx(f, 10 * np.log10(np.asarray(record["closed_total"]) / 2), color="black", linewidth=2,
                  label=f"closed loop, all ({record['rj_ps']:.2f} ps rms)")
    axis.set_ylim(-170, -50)
    axis.set_xlim(f[0], f[-1])
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8, loc="lower left")
    fig.suptitle(f"Phase noise by source at {record['corner']}, closed loop solid, open loop dotted "
                 f"(model estimate)\n{record['bench']} bench, run folder {record['folder']}\n"
                 "ring from its impulse sensitivity, the other sources from .noise of their blocks", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# I AND Q

IQ_FILE = "iq.json"
IQ_VECTORS = ["clk_i", "clk_ib", "clk_q", "clk_qb"]
IQ_SHOWN = 1.1e-9           # the last code run's four measured cycles


def iq_record(path):
    """The iq bench's record of one run, checked for every part the plot uses."""
    with open(path) as handle:
        record = json.load(handle)
    for key in ("corner", "folder", "worst_trimmed_seed", "seeds"):
        if key not in record:
            raise KeyError(f"{path} has no {key}")
    seeds = record["seeds"]
    if not seeds:
        raise ValueError(f"{path} holds no seed")
    for seed in seeds:
        final = seed.get("final", {})
        untrimmed = seed.get("untrimmed_pct", {})
        values = [final.get(key) for key in ("duty_i_pct", "duty_q_pct", "quadrature_deg")]
        values += [untrimmed.get(side) for side in ("i", "q")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value)
               for value in values):
            raise ValueError(f"{path}: seed {seed.get('seed')} lacks a figure")
        if not isinstance(seed.get("final_run"), int) or seed["final_run"] < 0:
            raise ValueError(f"{path}: seed {seed.get('seed')} names no final run")
    if record["worst_trimmed_seed"] not in [seed["seed"] for seed in seeds]:
        raise ValueError(f"{path}: the worst seed is not among the seeds")
    return record


def iq(path, folder):
    record = iq_record(os.path.join(folder, IQ_FILE))
    worst = record["worst_trimmed_seed"]
    final_run = next(seed["final_run"] for seed in record["seeds"] if seed["seed"] == worst)
    waves = spice.read_table(os.path.join(folder, f"seed{worst:02d}_codes{final_run}.txt"), IQ_VECTORS)
    seeds = [seed["seed"] for seed in record["seeds"]]
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 8))
    shown = waves["time"] > waves["time"][-1] - IQ_SHOWN
    for name, color, style in (("clk_i", "tab:blue", "-"), ("clk_ib", "tab:blue", ":"),
                               ("clk_q", "tab:red", "-"), ("clk_qb", "tab:red", ":")):
        top.plot(waves["time"][shown] * 1e12, waves[name][shown], color=color, linestyle=style, linewidth=1,
                 label=name)
    top.set_xlabel("time in the last code run (ps), its measured cycles")
    top.set_ylabel("V")
    top.legend(fontsize=8, ncol=4, loc="upper right")
    top.set_title(f"seed {worst}, the worst after trim, at its chosen codes", fontsize=9)
    for side, color in (("i", "tab:blue"), ("q", "tab:red")):
        middle.plot(seeds, [seed["untrimmed_pct"][side] for seed in record["seeds"]], "o", color=color,
                    markerfacecolor="none", label=f"{side.upper()} at code 8")
        middle.plot(seeds, [seed["final"][f"duty_{side}_pct"] for seed in record["seeds"]], "s", color=color,
                    label=f"{side.upper()} trimmed")
    middle.axhspan(48.5, 51.5, color="0.92", zorder=0)
    middle.set_ylabel("duty (%)")
    middle.legend(fontsize=8, ncol=4)
    bottom.plot(seeds, [seed["final"]["quadrature_deg"] for seed in record["seeds"]], "o-", color="black")
    bottom.axhspan(-5, 5, color="0.92", zorder=0)
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.set_ylabel("Q after I - 90 (deg)")
    bottom.set_xlabel("mismatch seed")
    for axis in (middle, bottom):
        axis.set_xticks(seeds)
    fig.suptitle(f"I and Q at 4.0 GHz, {record['corner']} (iq bench, schematic with mismatch)\n"
                 f"run folder {record['folder']}; grey bands are the specification's limits", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(args):
    os.makedirs(OUT, exist_ok=True)
    if args[:1] == ["iq"]:
        folder = args[1] if len(args) > 1 else run_folder("iq", "tt")
        iq(os.path.join(OUT, "iq.png"), folder)
        return 0
    if args[:1] == ["phase-noise"]:
        folder = args[1] if len(args) > 1 else run_folder("model", "ss")
        phase_noise(os.path.join(OUT, "phase_noise.png"), folder)
        return 0
    tuning(os.path.join(OUT, "tuning_curves.png"))
    lock(os.path.join(OUT, "lock_transient.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
