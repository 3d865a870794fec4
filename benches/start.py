import os
import re
import resource
import sys

import numpy as np

from benches import blocks, osc, spice
from model import edge, search

T_REF = edge.T_REF
DIV_SEL = 2                 # N = 16, 4.0 GHz
ENABLE_AT = 20e-9
ENABLE_EDGE = 20e-12
BIAS_STEP = 0.2e-9          # s, largest step; at 1 ns the start-up edge stalls at -40 C
JUDGED_AFTER = 2            # reference cycles of the transient beyond the last judged count
FORCE_OHM = 100             # source resistance of the forced bias in the ring runs
BIAS_COLUMNS = ["enable", "nbias", "vswing", "v_tune", "v_mid", "vctrl", "zero"]
RTL_TOP = os.path.join("rtl", "lq_ctrl.sv")
RTL_SEARCH = os.path.join("rtl", "lq_band_search.sv")


# LOGIC TIMING

def rtl_parameter(path, name):
    """A parameter's default, read from the RTL the bench was given."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing {path}")
    with open(path) as handle:
        match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", handle.read())
    if not match:
        raise spice.SimulationError(f"no parameter {name} in {path}")
    return int(match.group(1))


def logic_timing():
    timing = {name: rtl_parameter(RTL_TOP, name) for name in ("BIAS_WAIT", "HOLD_WAIT", "COARSE", "FINE")}
    timing["HANDOVER"] = rtl_parameter(RTL_SEARCH, "HANDOVER")
    return timing


def count_windows(counts, timing):
    """Start and end (s after enable) of the feedback edges of every count of the search.

    The search settles for HOLD_WAIT + HANDOVER + 1 cycles before each count, and a count holds
    the edges that arrived HANDOVER cycles before its cycles.
    """
    settle = timing["HOLD_WAIT"] + timing["HANDOVER"] + 1
    cycle = timing["BIAS_WAIT"]
    windows = []
    for band, vc_hold, length, _ in counts:
        if vc_hold != 1:
            raise spice.SimulationError(f"a count at hold {vc_hold}: the start bench judges counts at v_mid")
        cycle += settle
        windows.append((band, (cycle - timing["HANDOVER"]) * T_REF, (cycle - timing["HANDOVER"] + length) * T_REF,
                        cycle - settle))
        cycle += length
    return windows


def judged_counts(windows, timing):
    """The first count and the counts of b and b+1."""
    fine = [window for window in windows if round((window[2] - window[1]) / T_REF) == timing["FINE"]]
    if not windows or not fine:
        raise spice.SimulationError("the search has no first count or no fine count")
    return [("first", windows[0])] + [(f"fine{index}", window) for index, window in enumerate(fine)]


def search_schedule(corner, timing):
    """Bands and count windows of the search at N = 16 on the corner's committed band table."""
    sequencer = search.Sequencer(edge.load(corner["name"]), DIV_SEL)
    sequencer.wait(timing["BIAS_WAIT"])
    sequencer.search()
    return count_windows(sequencer.counts, timing)


# BIAS START-UP

def bias_deck(vdd, windows, stop):
    """bias_gen, the hold and the ring's bias cells from the disabled state through enable."""
    lines = [
        "start: bias cells from the disabled state, hold at v_mid",
        spice.netlist_includes().rstrip(),
        # Nodes between two off devices are undetermined while disabled; at 10 GOhm, as in the bias
        # bench, the disabled operating point failed at tt. 1 GOhm draws under 1 nA a node.
        ".options rshunt=1e9 method=gear",
        "",
        "* SUPPLY",
        f"vbias vdda 0 {vdd}",
        "",
    ]
    # The operating point takes a source's DC value, so vset lifts enable only for the settled one.
    lines += osc.bias_gen_lines(enable=(
        f"ven ensrc enset dc 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + ENABLE_EDGE:.4e} {vdd})",
        "vset enset 0 0"))
    lines += [
        "",
        "* HOLD AT V_MID",
        "vh1 h1 0 0",
        f"vh0 h0 0 {vdd}",
        "xlf vctrl h1 h0 v_lo v_mid v_hi vdda 0 loop_filter",
        "",
        "* RING BIAS CELLS",
        "xtune vctrl v_tune nbias vfine vdda 0 tune_vi",
        "xrep vbp vswing nbias vfine b3 b2 b1 b0 vdda 0 replica_bias",
        # The four stages held still at long steps made the operating point singular, so their
        # gates stand as capacitance: 256 fins on nbias, 224 on vbp and 36 on vfine at the sizing
        # tables' Cgg, about 60 aF a fin at L = 40 nm.
        "cgnbias nbias 0 15f",
        "cgvbp vbp vdda 17f",
        "cgvfine vfine 0 2f",
    ]
    lines += [f"cw{node} {node} 0 {{cwire}}" for node in ("vbp", "vfine")]
    lines += ["", "* BAND BITS", "* the search's bands, set at the start of each settling wait"]
    changes = [(0.0, 8)] + [(ENABLE_AT + start_cycle * T_REF, band) for band, _, _, start_cycle in windows]
    for index, bit in enumerate(blocks.BAND_BITS):
        points = []
        for time, band in changes:
            level = vdd if (band >> (3 - index)) & 1 else 0.0
            if points:
                points.append(f"{time:.4e} {points[-1].split()[1]}")
            points.append(f"{time + ENABLE_EDGE:.4e} {level}")
        lines.append(f"v{bit} {bit} 0 dc {vdd if (8 >> (3 - index)) & 1 else 0.0} pwl({' '.join(points)})")
    lines += [
        ".control",
        "set num_threads=1",
        f"alter vset dc={vdd}",
        "op",
        "wrdata start_settled.txt " + " ".join(f"v({node})" for node in BIAS_COLUMNS[:-1]) + " v(xlf.zero)",
        "destroy all",
        "alter vset dc=0",
        f"tran {BIAS_STEP:.4e} {stop:.4e} 0 {BIAS_STEP:.4e}",
        "wrdata start_bias.txt " + " ".join(f"v({node})" for node in BIAS_COLUMNS[:-1]) + " v(xlf.zero)",
        "rusage all",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def forced_bias():
    """nbias, vswing and v_tune from DC sources that each run sets."""
    return [
        "* BIAS, forced at the levels of the start-up run",
        "vnb nbs 0 0.3",
        f"rnb nbs nbias {FORCE_OHM}",
        "vsw sws 0 0.45",
        f"rsw sws vswing {FORCE_OHM}",
        "vtn tns 0 0.35",
        f"rtn tns v_tune {FORCE_OHM}",
    ]


def levels_at(table, time):
    return {node: float(np.interp(time, table["time"], table[node])) for node in BIAS_COLUMNS}


# JUDGEMENT

def ring_runs(judged, table, settled):
    """A run at the settled levels for each band involved and its neighbour, and a run at the
    levels of each end of each judged count."""
    runs = []
    bands = sorted({band for _, (band, *_) in judged} | {min(band + 1, 15) for _, (band, *_) in judged})
    for band in bands:
        runs.append((f"settled{band:02d}", band, settled))
    for label, (band, start, end, _) in judged:
        runs.append((f"{label}_start", band, levels_at(table, ENABLE_AT + start)))
        runs.append((f"{label}_end", band, levels_at(table, ENABLE_AT + end)))
    return runs


def deck_run(name, band, levels, vdd):
    fstop, step = osc.plan(band, levels["vctrl"] > vdd / 2)
    return (name, band, levels["vctrl"], fstop, step,
            {"vnb": levels["nbias"], "vsw": levels["vswing"], "vtn": levels["v_tune"]})


def vctrl_error(table, settled, window):
    start, end = ENABLE_AT + window[1], ENABLE_AT + window[2]
    inside = (table["time"] >= start) & (table["time"] <= end)
    points = np.concatenate([table["vctrl"][inside], [levels_at(table, start)["vctrl"], levels_at(table, end)["vctrl"]]])
    return float(np.max(np.abs(points - settled["vctrl"])))


def run_start(corner, folder):
    vdd = corner["vdd"]
    timing = logic_timing()
    windows = search_schedule(corner, timing)
    judged = judged_counts(windows, timing)
    stop = ENABLE_AT + judged[-1][1][2] + JUDGED_AFTER * T_REF
    spice.run(bias_deck(vdd, windows, stop), "start_bias", folder)
    table = spice.read_table(os.path.join(folder, "start_bias.txt"), BIAS_COLUMNS)
    settled = spice.read_point(os.path.join(folder, "start_settled.txt"), BIAS_COLUMNS)
    if levels_at(table, 0.0)["enable"] > 0.1 * vdd:
        raise spice.SimulationError("the start-up run does not begin disabled")

    specs = ring_runs(judged, table, settled)
    runs = [deck_run(name, band, levels, vdd) for name, band, levels in specs]
    retried, nudged, counts = osc.run_with_retry(vdd, runs, folder, "start_ring", bias=forced_bias())
    if nudged:
        raise spice.SimulationError("a ring run was nudged off its vctrl")
    frequency = {}
    for name, *_ in runs:
        table_ring = spice.read_table(os.path.join(folder, f"{name}.txt"), osc.COLUMNS)
        try:
            frequency[name] = osc.oscillation(table_ring, vdd)["f_ghz"]
        except spice.SimulationError as error:
            if name.startswith("settled"):
                raise spice.SimulationError(f"{name}: {error}") from None
            # a ring far from its bias gives no steady cycles in a run sized for the settled
            # band; its error is then counted as the whole settled frequency
            print(f"start: {name}: {error}; counted as 0 GHz", file=sys.stderr)
            frequency[name] = 0.0

    print(f"bias_wait_cycles = {timing['BIAS_WAIT']}")
    print(f"settled_nbias_v = {settled['nbias']:.5f}")
    print(f"settled_vswing_v = {settled['vswing']:.5f}")
    print(f"settled_vctrl_v = {settled['vctrl']:.5f}")
    worst_step, worst_vctrl = 0.0, 0.0
    for label, window in judged:
        band = window[0]
        step = abs(frequency[f"settled{min(band + 1, 15):02d}"] - frequency[f"settled{band:02d}"])
        if band == 15 or step <= 0:
            raise spice.SimulationError(f"no band step above band {band}")
        errors = [abs(frequency[f"{label}_{end}"] - frequency[f"settled{band:02d}"]) / step for end in ("start", "end")]
        error_v = vctrl_error(table, settled, window)
        print(f"{label}_band = {band}")
        print(f"{label}_start_us = {window[1] * 1e6:.3f}")
        print(f"{label}_settled_ghz = {frequency[f'settled{band:02d}']:.5f}")
        print(f"{label}_step_mhz = {step * 1e3:.2f}")
        print(f"{label}_start_ghz = {frequency[f'{label}_start']:.5f}")
        print(f"{label}_end_ghz = {frequency[f'{label}_end']:.5f}")
        print(f"{label}_error_step_pct = {100 * max(errors):.2f}")
        print(f"{label}_vctrl_error_mv = {1e3 * error_v:.3f}")
        worst_step, worst_vctrl = max(worst_step, max(errors)), max(worst_vctrl, error_v)
    print(f"ring_runs_retried = {retried}")
    print(f"frequency_error_step_pct = {100 * worst_step:.2f}")
    print(f"vctrl_error_mv = {1e3 * worst_vctrl:.3f}")


def main():
    try:
        run_start(spice.corner(), spice.work_dir())
    except (spice.SimulationError, edge.ParameterError) as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
