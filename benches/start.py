import os
import re
import resource
import sys

import numpy as np

from benches import blocks, osc, spice
from model import edge, search

T_REF = edge.T_REF
DIV_SEL = 2                 # N = 16, 4.0 GHz
ENABLE_AT = 20e-9           # s, the rise of the cold start and the fall of a short disable
ENABLE_EDGE = 20e-12
BIAS_STEP = 2e-9            # s, largest step outside the step guard
# A run that stalls at the long step runs again at the step the bench took before its guard.
FALLBACK_STEP = 0.2e-9
GUARD = ((10e-9, 0.2e-9), (280e-9, 1e-9))  # s, step guard spans after each enable edge and corner spacing
GUARD_LEVEL = 0.1           # V, the step guard's swing
GUARD_OHM = 1e6
OFF_TIMES = (100e-9, 300e-9, 1e-6)  # s, short disables besides the logic's minimum
RESET_LIMIT = 1e-6          # s after the fall of enable
RESET_MARGIN = 0.05         # of vdd, from the rail
RESET_EMPTY = ("xbias.tp", "xbias.cu")              # fast-start timers, at ground once reset
RESET_OPEN = ("xbias.cd", "xbias.cds", "xbias.vbp")  # tie gates and mirror gate, at vdd once reset
SETTLED_MATCH = 10e-6       # V, a short disable's first point against the enabled operating point
JUDGED_AFTER = 2            # reference cycles of the transient beyond the last judged count
FORCE_OHM = 100             # source resistance of the forced bias in the ring runs
BIAS_COLUMNS = ["enable", "nbias", "vswing", "v_tune", "v_mid", "vctrl", "zero"]
TABLE_COLUMNS = BIAS_COLUMNS + list(RESET_EMPTY + RESET_OPEN)
PROBES = {"zero": "xlf.zero"}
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
    timing = {name: rtl_parameter(RTL_TOP, name) for name in ("MIN_OFF", "BIAS_WAIT", "HOLD_WAIT", "COARSE", "FINE")}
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


# SCENARIOS

def scenarios(timing):
    """The cold start, with no off time, and each short disable, as (prefix, off time).

    The logic holds enable low for at least MIN_OFF + 1 reference cycles, and that off time is
    one of them.
    """
    offs = sorted({round(off, 12) for off in OFF_TIMES} | {round((timing["MIN_OFF"] + 1) * T_REF, 12)})
    return [("", None)] + [(f"off{round(off * 1e9)}_", off) for off in offs]


def enable_edges(off):
    """Fall and rise of enable (s), with no fall for the cold start."""
    if off is None:
        return None, ENABLE_AT
    return ENABLE_AT, ENABLE_AT + off


def band_changes(windows, rise):
    """Band from time 0 and from the start of each settling wait, as (time, band)."""
    # band 8 while disabled
    # lq_band_search moves its band only when a search starts or decides, and only reset_n clears
    # lq_ctrl's band register, so the band output holds the settled band 8 through a disable.
    return [(0.0, 8)] + [(rise + cycle * T_REF, band) for band, _, _, cycle in windows]


def guard_spacing(edges, time):
    """Spacing of the step guard's corners at a time, or None outside the guard."""
    spacings = [spacing for edge in edges for span, spacing in GUARD if 0 <= round(time - edge, 13) < span]
    return min(spacings) if spacings else None


def guard_times(edges, stop):
    """Corners of the step guard, from the first edge to stop."""
    times = []
    time = min(edges)
    while time < stop:
        spacing = guard_spacing(edges, time)
        later = [edge for edge in edges if edge > time]
        if spacing is not None:
            times.append(time)
            later.append(time + spacing)
        if not later:
            break
        time = round(min(later), 13)
    return times


def pwl(points):
    """A PWL list on continuation lines."""
    pairs = [f"{time:.7e} {level:g}" for time, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


# BIAS START-UP

def bias_deck(vdd, windows, stop, name, off=None, step=BIAS_STEP):
    """bias_gen, the hold and the ring's bias cells through enable, from the disabled state or
    from the enabled one through a disable of `off` seconds."""
    fall, rise = enable_edges(off)
    title = "from the disabled state" if off is None else f"from the enabled state, {off * 1e9:.0f} ns off"
    lines = [
        f"start: bias cells {title}, hold at v_mid",
        spice.netlist_includes().rstrip(),
        # Nodes between two off devices are undetermined while disabled; at 10 GOhm, as in the bias
        # bench, the disabled operating point failed at tt. 1 GOhm draws under 1 nA a node.
        # At the default reltol the cold start at ff stopped on a time step too small 1.1 ns after
        # enable, while the replica's amplifier started, for small changes to bias_gen's devices;
        # at 1e-4 it ran with 2% more points.
        ".options rshunt=1e9 method=gear reltol=1e-4",
        "",
        "* SUPPLY",
        f"vbias vdda 0 {vdd}",
        "",
    ]
    if off is None:
        # The operating point takes a source's DC value, so vset lifts enable only for the settled one.
        enable = (f"ven ensrc enset dc 0 {pwl([(0, 0), (rise, 0), (rise + ENABLE_EDGE, vdd)])}", "vset enset 0 0")
    else:
        # The transient starts from its own operating point at the source's first level, enabled.
        enable = (f"ven ensrc 0 dc {vdd} "
                  f"{pwl([(0, vdd), (fall, vdd), (fall + ENABLE_EDGE, 0), (rise, 0), (rise + ENABLE_EDGE, vdd)])}",)
    lines += osc.bias_gen_lines(enable=enable)
    # The logic's pad, as on the whole-loop decks' driven inputs: 1 kOhm into the enable pins alone
    # is a time constant of a picosecond, and at ff the run stalled on the enable edge.
    lines += ["cpad_enable enable 0 5f"]
    lines += [
        "",
        "* HOLD AT V_MID",
        "vh1 h1 0 0",
        f"vh0 h0 0 {vdd}",
        "xlf vctrl h1 h0 v_lo v_mid v_hi vdda 0 loop_filter",
        "",
        "* RING ENABLE AND BAND GATES",
        # The ring's inverters and band gates of circuits/ring.sp stand between enable and the bias
        # cells, since their switches on bias_gen's pin stalled the run at ff and the replica sees
        # its band bits low while disabled.
        "npenb enb_ring enable vdda vdda pmos_lvt l=20n nfin=1",
        "nnenb enb_ring enable 0 0 nmos_lvt l=20n nfin=1",
        "npenr en_ring enb_ring vdda vdda pmos_lvt l=20n nfin=2",
        "nnenr en_ring enb_ring 0 0 nmos_lvt l=20n nfin=2",
    ]
    for bit in blocks.BAND_BITS:
        gate = bit.replace("b", "g")
        lines += [
            f"nng{bit} {bit} en_ring {gate} 0 nmos_lvt l=20n nfin=1",
            f"npg{bit} {bit} enb_ring {gate} vdda pmos_lvt l=20n nfin=1",
            f"nzg{bit} {gate} enb_ring 0 0 nmos_lvt l=20n nfin=1",
        ]
    lines += [
        # the four stages' and the dummy converters' enable switches, 450 fins at 50 aF
        "cgen en_ring 0 22f",
        # the four stages' band switches at 50 aF a fin
        "cgg3 g3 0 4.8f",
        "cgg2 g2 0 2.4f",
        "cgg1 g1 0 1.2f",
        "cgg0 g0 0 0.6f",
    ]
    lines += [f"cw{node} {node} 0 {{cwire}}" for node in ("enb_ring", "en_ring", "g3", "g2", "g1", "g0")]
    lines += [
        "",
        "* RING BIAS CELLS",
        "xtune vctrl v_tune nbias vfine en_ring vdda 0 tune_vi",
        "xrep vbp vswing nbias vfine g3 g2 g1 g0 en_ring vdda 0 replica_bias",
        # The four stages held still at long steps made the operating point singular, so their
        # gates stand as capacitance: 256 fins on nbias, 224 on vbp and 36 on vfine at the sizing
        # tables' Cgg, about 60 aF a fin at L = 40 nm.
        "cgnbias nbias 0 15f",
        "cgvbp vbp vdda 17f",
        "cgvfine vfine 0 2f",
    ]
    lines += [f"cw{node} {node} 0 {{cwire}}" for node in ("vbp", "vfine")]
    lines += ["", "* BAND BITS", "* the search's bands, set at the start of each settling wait"]
    changes = band_changes(windows, rise)
    for index, bit in enumerate(blocks.BAND_BITS):
        levels = [(time, vdd if (band >> (3 - index)) & 1 else 0.0) for time, band in changes]
        points = [(ENABLE_EDGE, levels[0][1])]
        for time, level in levels[1:]:
            points += [(time, points[-1][1]), (time + ENABLE_EDGE, level)]
        lines.append(f"v{bit} {bit} 0 dc {levels[0][1]} {pwl(points)}")

    # STEP GUARD
    # Corners every 0.2 ns through each enable edge and every 1 ns up to 280 ns after it hold the
    # step under 0.1 and 0.45 ns there, since ngspice restarts the step at a tenth of the gap after
    # each corner. Without them the run stalled within 140 ns of an edge at 1 ns steps, and a
    # 0.2 ns largest step throughout took seven times the points. Band changes need no guard.
    corners = guard_times([time for time in (fall, rise) if time is not None], stop)
    guard = [(0, 0)] + [(time, GUARD_LEVEL * (index % 2)) for index, time in enumerate(corners, 1)]
    lines += ["", "* STEP GUARD", f"vguard guard 0 {pwl(guard)}", f"rguard guard 0 {GUARD_OHM:g}"]
    probes = " ".join(f"v({PROBES.get(column, column)})" for column in TABLE_COLUMNS)
    lines += [".control", "set num_threads=1"]
    if off is None:
        lines += [
            f"alter vset dc={vdd}",
            "op",
            "wrdata start_settled.txt " + probes,
            "destroy all",
            "alter vset dc=0",
        ]
    lines += [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {name}.txt {probes}",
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


# OFF TIME

def reset_time(table, fall, rise, vdd):
    """Time after the fall of enable from which every timer stays empty and every tie open until
    the rise, or None when the off time ends first."""
    inside = (table["time"] >= fall) & (table["time"] <= rise)
    if not np.any(inside):
        raise spice.SimulationError("no point of the start-up run lies in the off time")
    reset = np.ones(int(np.sum(inside)), dtype=bool)
    for node in RESET_EMPTY:
        reset &= table[node][inside] <= RESET_MARGIN * vdd
    for node in RESET_OPEN:
        reset &= table[node][inside] >= (1 - RESET_MARGIN) * vdd
    if not reset[-1]:
        return None
    unreset = np.flatnonzero(~reset)
    first = unreset[-1] + 1 if len(unreset) else 0
    return float(table["time"][inside][first] - fall)


def off_excursion(table, settled, fall, rise, node):
    """Largest distance of a node from its settled level during the off time."""
    inside = (table["time"] >= fall) & (table["time"] <= rise)
    if not np.any(inside):
        raise spice.SimulationError("no point of the start-up run lies in the off time")
    return float(np.max(np.abs(table[node][inside] - settled[node])))


# JUDGEMENT

def run_key(band, levels):
    """A ring run's band and forced levels at the resolution the ring deck sets them."""
    return (band, round(levels["vctrl"], 4), round(levels["nbias"], 6), round(levels["vswing"], 6),
            round(levels["v_tune"], 6))


def ring_runs(judged, starts, settled):
    """A run at the settled levels for each band involved and its neighbour, and a run at the
    levels of each end of each judged count of each scenario.

    starts maps a scenario's prefix to its table and rise. Runs whose levels the ring deck would
    set alike are one run. Returns the runs as (name, band, levels) and the run of every end.
    """
    runs, names, ends = [], {}, {}

    def add(name, band, levels):
        key = run_key(band, levels)
        if key not in names:
            names[key] = name
            runs.append((name, band, levels))
        return names[key]

    bands = sorted({band for _, (band, *_) in judged} | {min(band + 1, 15) for _, (band, *_) in judged})
    for band in bands:
        add(f"settled{band:02d}", band, settled)
    for prefix, (table, rise) in starts.items():
        for label, (band, start, end, _) in judged:
            for side, time in (("start", start), ("end", end)):
                name = f"{prefix}{label}_{side}"
                ends[name] = add(name, band, levels_at(table, rise + time))
    return runs, ends


def deck_run(name, band, levels, vctrl_high):
    fstop, step = osc.plan(band, vctrl_high)
    return (name, band, levels["vctrl"], fstop, step,
            {"vnb": levels["nbias"], "vsw": levels["vswing"], "vtn": levels["v_tune"]})


def vctrl_error(table, settled, window, rise):
    start, end = rise + window[1], rise + window[2]
    inside = (table["time"] >= start) & (table["time"] <= end)
    points = np.concatenate([table["vctrl"][inside], [levels_at(table, start)["vctrl"], levels_at(table, end)["vctrl"]]])
    return float(np.max(np.abs(points - settled["vctrl"])))


def worst_figures(figures):
    """Largest frequency error (of a band step) and vctrl error over every scenario and count.

    figures maps a scenario's prefix to (label, frequency error, vctrl error) for each count.
    """
    if not figures or not all(figures.values()):
        raise spice.SimulationError("a scenario without judged counts")
    errors = [(step, vctrl) for counts in figures.values() for _, step, vctrl in counts]
    return max(step for step, _ in errors), max(vctrl for _, vctrl in errors)


def ring_frequencies(runs, settled, vdd, folder):
    """Frequency of every ring run, 0 GHz for a run with no steady cycles."""
    # Every run takes the length and step of its band's settled run, since osc.plan switches them
    # at vdd / 2 and the settled vctrl lies 0.2 mV above it at ff.
    high = settled["vctrl"] > vdd / 2
    retried, nudged, _ = osc.run_with_retry(vdd, [deck_run(name, band, levels, high) for name, band, levels in runs],
                                            folder, "start_ring", bias=forced_bias())
    if nudged:
        raise spice.SimulationError("a ring run was nudged off its vctrl")
    frequency = {}
    for name, *_ in runs:
        table = spice.read_table(os.path.join(folder, f"{name}.txt"), osc.COLUMNS)
        try:
            frequency[name] = osc.oscillation(table, vdd)["f_ghz"]
        except spice.SimulationError as error:
            if name.startswith("settled"):
                raise spice.SimulationError(f"{name}: {error}") from None
            # a ring far from its bias gives no steady cycles in a run sized for the settled
            # band; its error is then counted as the whole settled frequency
            print(f"start: {name}: {error}; counted as 0 GHz", file=sys.stderr)
            frequency[name] = 0.0
    return frequency, retried


# BENCH

def start_up(corner, folder, windows, stop, prefix, off):
    """Run one start-up and read its table and ngspice's counts."""
    name = f"start_{prefix}bias"
    decks = [bias_deck(corner["vdd"], windows, stop, name, off, step) for step in (BIAS_STEP, FALLBACK_STEP)]
    attempt = spice.run_first(decks, name, folder)
    table = spice.read_table(os.path.join(folder, f"{name}.txt"), TABLE_COLUMNS)
    return table, osc.deck_counts(folder, name if attempt == 0 else f"{name}_retry{attempt}")


def start_ups(corner, folder, timing, windows, judged):
    """Every scenario's start-up, each checked to begin where it should, and the enabled
    operating point."""
    vdd = corner["vdd"]
    starts, counts, settled = {}, {}, None
    for prefix, off in scenarios(timing):
        fall, rise = enable_edges(off)
        stop = rise + judged[-1][1][2] + JUDGED_AFTER * T_REF
        table, counts[prefix] = start_up(corner, folder, windows, stop, prefix, off)
        first = levels_at(table, 0.0)
        if off is None:
            settled = spice.read_point(os.path.join(folder, "start_settled.txt"), TABLE_COLUMNS)
            if first["enable"] > 0.1 * vdd:
                raise spice.SimulationError("the start-up run does not begin disabled")
        else:
            if settled is None or first["enable"] < 0.9 * vdd:
                raise spice.SimulationError(f"{prefix}: the start-up run does not begin enabled")
            moved = max(abs(first[node] - settled[node]) for node in BIAS_COLUMNS)
            if moved > SETTLED_MATCH:
                raise spice.SimulationError(
                    f"{prefix}: the start-up run begins {1e6 * moved:.1f} uV off the enabled operating point")
        starts[prefix] = (table, rise)
    return starts, counts, settled


def run_start(corner, folder):
    vdd = corner["vdd"]
    timing = logic_timing()
    windows = search_schedule(corner, timing)
    judged = judged_counts(windows, timing)
    starts, counts, settled = start_ups(corner, folder, timing, windows, judged)
    runs, ends = ring_runs(judged, starts, settled)
    frequency, retried = ring_frequencies(runs, settled, vdd, folder)

    print(f"bias_wait_cycles = {timing['BIAS_WAIT']}")
    print(f"min_off_cycles = {timing['MIN_OFF']}")
    print(f"settled_nbias_v = {settled['nbias']:.5f}")
    print(f"settled_vswing_v = {settled['vswing']:.5f}")
    print(f"settled_vctrl_v = {settled['vctrl']:.5f}")

    # COUNTS
    figures = {}
    for prefix, off in scenarios(timing):
        table, rise = starts[prefix]
        figures[prefix] = []
        for label, window in judged:
            band = window[0]
            settled_ghz = frequency[f"settled{band:02d}"]
            step = abs(frequency[f"settled{min(band + 1, 15):02d}"] - settled_ghz)
            if band == 15 or step <= 0:
                raise spice.SimulationError(f"no band step above band {band}")
            ghz = {side: frequency[ends[f"{prefix}{label}_{side}"]] for side in ("start", "end")}
            error = max(abs(value - settled_ghz) for value in ghz.values()) / step
            error_v = vctrl_error(table, settled, window, rise)
            figures[prefix].append((label, error, error_v))
            if off is None:
                print(f"{label}_band = {band}")
                print(f"{label}_start_us = {window[1] * 1e6:.3f}")
                print(f"{label}_settled_ghz = {settled_ghz:.5f}")
                print(f"{label}_step_mhz = {step * 1e3:.2f}")
            print(f"{prefix}{label}_start_ghz = {ghz['start']:.5f}")
            print(f"{prefix}{label}_end_ghz = {ghz['end']:.5f}")
            print(f"{prefix}{label}_error_step_pct = {100 * error:.2f}")
            print(f"{prefix}{label}_vctrl_error_mv = {1e3 * error_v:.3f}")
        print(f"{prefix}bias_timepoints = {counts[prefix]['timepoints']:.0f}")
        print(f"{prefix}bias_iterations = {counts[prefix]['iterations']:.0f}")

    # OFF TIMES
    resets, excursions = [], {"v_mid": 0.0, "vctrl": 0.0}
    for prefix, off in scenarios(timing)[1:]:
        table, rise = starts[prefix]
        fall = rise - off
        reset = reset_time(table, fall, rise, vdd)
        print(f"{prefix}reset_reached = {int(reset is not None)}")
        if reset is not None:
            print(f"{prefix}reset_time_ns = {reset * 1e9:.1f}")
            resets.append(reset)
        elif off >= RESET_LIMIT:
            raise spice.SimulationError(f"{prefix}: bias_gen is not reset {off * 1e9:.0f} ns after enable falls")
        for node in excursions:
            excursion = off_excursion(table, settled, fall, rise, node)
            print(f"{prefix}{node.replace('_', '')}_excursion_mv = {1e3 * excursion:.3f}")
            excursions[node] = max(excursions[node], excursion)
    if not resets or max(resets) > RESET_LIMIT:
        raise spice.SimulationError(f"bias_gen is not reset within {RESET_LIMIT * 1e9:.0f} ns of a disable")

    worst_step, worst_vctrl = worst_figures(figures)
    print(f"ring_runs = {len(runs)}")
    print(f"ring_runs_retried = {retried}")
    print(f"reset_time_ns = {max(resets) * 1e9:.1f}")
    print(f"vmid_excursion_mv = {1e3 * excursions['v_mid']:.3f}")
    print(f"vctrl_excursion_mv = {1e3 * excursions['vctrl']:.3f}")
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
