import json
import os
import resource
import sys

import numpy as np

from benches import blocks, measure, spice
from model import edge
from model import loop as loop_model

F_REF = 250e6
T_REF = 1.0 / F_REF
N = 16
F_TARGET = N * F_REF
EDGE = 20e-12
HOLD_MARGIN = 0.1e-9
PHASE_ERROR = 25e-12
CHOP_DELAY = 50e-12
REFERENCE_STEP = 40e-12
VCTRL_TOLERANCE = 2e-3
VCTRL_AIM = 1e-3
LOCKED_CYCLES = 32
# The lock bench's settling run lasts until the model, started with the bench's phase error and a
# preset off by up to LOCK_VCTRL_AIM either way, moves its mean error by at most half the row's
# 2 ps across the measured window.
LOCK_VCTRL_AIM = 0.3e-3
SETTLED_DRIFT = 1e-12
MAX_SETTLE_CYCLES = 160
WINDOW_CYCLES = 24
STEP_CYCLES = 24
# The run starts at zero phase error and the loop settles to its static offset, -5 ps at tt, with
# the filter zero's tail of about 30 cycles; the locked window opens once that has passed.
LEAD_CYCLES = 16
BEFORE_STEP_CYCLES = 4
FORCED_START = 2e-9
FORCED_STOP = 7e-9
# The duty detectors act on nothing in the loop and add to every Newton iteration, so the
# decks hold pll_core, and the detectors' first stage, duty_avg, loads the outputs in their place.
LEVELS = ("ring", "vco", "divider", "vc_monitor", "pll_core")
# gate of the strongarm's 64-fin input pair, about 45 aF a fin (sizing tables)
STRONGARM_INPUT = "3f"

# Largest time steps. Above 4 ps the transistor deck stalls on convergence. At ff a run stalls at
# 4 ps as soon as the ring's first edges reach the converters and the divider, and at 3 ps after
# about 28 ns, so a run that stalls is run again at 2.5 ps.
MAX_STEP = 4e-12
FALLBACK_STEP = 2.5e-12
# Trapezoidal steps lengthen the ring's period: at ss the preset found at 4 ps ran 3.0 MHz fast
# at 2.5 ps, and the loop spent its locked window pulling vctrl 2 mV. So once a run stalls, every
# later run of the bench takes the fallback step, and a preset found at the larger step is found
# again.
STEP = {"max": MAX_STEP}
# The transient decks find their operating point by source stepping; where that fails, by gmin
# stepping.
SOURCE_STEPPING = ".options gminsteps=0"
NO_OPERATING_POINT = "transient op failed"
# Every run at ff so far stalled at 4 ps in its first forced run (doc/notes/loop-ff-step.md), so
# the bench starts there at the fallback step.
FALLBACK_CORNERS = ("ff",)

# Preset band for 4.0 GHz at each corner, from the osc bench's band table.
PRESET_BAND = {"tt": 8, "ss": 9, "ff": 7}
BAND_STEP_HZ = 0.23e9
KVCO_GUESS = 1.8e9


# DECK

def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def reference_pwl(first_edge, cycles, vdd, step_after=None, step=0.0):
    """Reference at the pad: rising edges at first_edge + k T_REF, 20 ps ramps."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = first_edge + k * T_REF - EDGE / 2
        if step_after is not None and k >= step_after:
            start += step
        high_end = start + T_REF / 2
        points += [(start, 0.0), (start + EDGE, vdd), (high_end, vdd), (high_end + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(corner, band, reference, tstop, raw, vforce=None, vpreset=None, vectors=None,
         hold=None, state=None, op_only=False, reference_edge=1e-9):
    vdd = corner["vdd"]
    lines = ["* lizard_quad whole loop at 4.0 GHz", spice.netlist_includes()]
    lines += [spice.circuit_include(level) for level in LEVELS]
    lines += [
        "Vdd vdd 0 {vdd}",
        # A behavioural source sets no breakpoints. At ss two runs stalled at 4 ps exactly on a
        # corner of the PWL source's edges, where ngspice restarts its integration.
        f"Bref ref_src 0 V=pwl(time, {', '.join(reference.split())})",
        "Rref ref_src ref_in 200",
    ]
    controls = {
        "en": [1],
        "b": bits(band, 4),
        "ds": bits(2, 2),
        "ti": bits(8, 4),
        "tq": bits(8, 4),
        "zero": [0],
    }
    # static control levels
    for name, values in controls.items():
        for index, value in enumerate(values):
            node = f"{name}{len(values) - 1 - index}" if len(values) > 1 else name
            lines.append(f"V{node} {node} 0 {vdd * value}")
    # The hold keeps the PFD reset over the divider's power-up edges alone, since it also ties C1
    # to v_mid. The operating point is solved with it open, as in the locked loop.
    level = "0"
    if op_only:
        level = f"{vdd}"
    elif hold is not None:
        on, off = hold
        level = f"PWL(0 0 {on:.4e} 0 {on + EDGE:.4e} {vdd} {off:.4e} {vdd} {off + EDGE:.4e} 0)"
    lines += [f"Vvh0 vh0_src 0 {level}", "Rvh0 vh0_src vh0 1k", "Vvh1 vh1_src 0 0", "Rvh1 vh1_src vh1 1k"]
    # Pad capacitance on the driven inputs. Without it the 1 fs time constants of source
    # resistance and gate stall the time step.
    # The logic's chop flip-flop switches a flip-flop delay after every eighth reference edge, as
    # in the duty loop's RUN phase.
    chop_at = reference_edge % (4 * T_REF) + CHOP_DELAY - EDGE / 2
    lines += [
        f"Vchop chop_src 0 PULSE(0 {vdd} {chop_at:.4e} {EDGE} {EDGE} {4 * T_REF - EDGE:.4e} {8 * T_REF:.4e})",
        "Rchop chop_src chop 1k",
    ]
    lines += [f"Cpad_{node} {node} 0 5f" for node in ("ref_in", "vh0", "vh1", "chop")]
    lines += [
        "Xdut ref_in clk_i clk_ib clk_q clk_qb fb_clk vctrl en b3 b2 b1 b0 ds1 ds0 vh1 vh0 "
        "ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vc_low vc_high vdd 0 pll_core",
        "Cload_i clk_i 0 10f", "Cload_ib clk_ib 0 10f", "Cload_q clk_q 0 10f", "Cload_qb clk_qb 0 10f",
        "Cload_fb fb_clk 0 1f",
        "Xavg_i clk_i clk_ib chop zero avg_ip avg_in vdd 0 duty_avg",
        "Xavg_q clk_q clk_qb chop zero avg_qp avg_qn vdd 0 duty_avg",
    ]
    lines += [f"Cin_{node} {node} 0 {STRONGARM_INPUT}" for node in ("avg_ip", "avg_in", "avg_qp", "avg_qn")]
    lines += [
        # the logic's synchronisers
        "Cload_vcl vc_low 0 1f", "Cload_vch vc_high 0 1f",
    ]
    if vforce is not None:
        lines += [f"Vforce vforce 0 {vforce:.6f}", "Rforce vforce vctrl 1"]
    # A step through 1 fF starts the ring. An .ic split on a stage stalls the operating point.
    lines += [f"Vkick kick 0 PULSE(0 {vdd} 5p 15p 15p 1 2)", "Ckickp kick xdut.xvco.s1p 1f",
              "Ckickn vdd xdut.xvco.s1n 1f"]
    if state:
        lines += state_lines(state)
    if vpreset is not None:
        lines.append(".ic " + " ".join(f"v({node})={vpreset:.6f}" for node in PRESET_NODES))
    saved = vectors or ["v(xdut.ref)", "v(xdut.fb)", "v(clk_i)", "i(vdd)", "v(vctrl)"]
    lines += [
        # floating inner nodes of MOS capacitors and dynamic divider nodes need rshunt
        f".options method=trap klu rshunt={STATE_RSHUNT if op_only else '1e9'}",
    ]
    if not op_only:
        # With the start state as .ic, gmin stepping took 70 s of a run's operating point at tt
        # and source stepping 12 s, to the same voltages within 16 uV.
        lines.append(SOURCE_STEPPING)
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    if op_only:
        lines += ["op", f"write {raw}"]
    else:
        lines += [
            f"save {' '.join(saved)}",
            f"tran 0.5p {tstop:.6e} 0 {STEP['max']:.3e}",
            "rusage all",
            f"write {raw} {' '.join(saved)}",
        ]
    lines += [
        "echo deck_finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class StepChanged(Exception):
    """A run stalled at the largest step; the bench starts again at the fallback step."""


def run_deck(text, name, folder):
    """One run. Where source stepping finds no operating point, the same deck runs again with
    gmin stepping, as the settling run at ff at -40 C needed."""
    try:
        return spice.run(text, name, folder)
    except spice.SimulationError as failure:
        if NO_OPERATING_POINT not in str(failure).lower() or SOURCE_STEPPING not in text:
            raise
    print(f"{name}: no operating point by source stepping; again with gmin stepping", file=sys.stderr)
    return spice.run(text.replace(SOURCE_STEPPING + "\n", ""), f"{name}_gmin", folder)


def simulate(text, name, folder):
    """Run a deck at the bench's step. A run that stalls at the largest step moves the bench to
    the fallback step and raises StepChanged."""
    if STEP["max"] == FALLBACK_STEP:
        return run_deck(text, f"{name}_fallback", folder)
    try:
        return run_deck(text, name, folder)
    except spice.SimulationError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
    STEP["max"] = FALLBACK_STEP
    raise StepChanged(name)


# START STATE
# With the hold open the flip-flops of the PFD and the divider, the latches and the ring give
# Newton several DC solutions to choose from, and it often finds none. An operating point with the
# hold closed to v_mid (vctrl at v_mid, so no current flows through the switch) and a tenfold
# rshunt converges at every corner. Its voltages on those nodes are then set as initial conditions,
# and the operating point of the run itself, hold open and rshunt as always, solves the bias, the
# pump, the filter, tune_vi and the replica, which the larger rshunt would have moved.
STATE_RSHUNT = "1e8"
STATE_KEEP = ("xdut.xpfd.", "xdut.xdiv.", "xdut.xvco.", "xdut.xref.", "xdut.xfbbuf.", "xdut.ref", "xdut.fb",
              "xdut.div_clk", "fb_clk", "clk_", "xavg_", "avg_", "xdut.xmon.", "vc_")
STATE_SKIP = ("xdut.xpfd.run", "xdut.xpfd.held", "xdut.xpfd.resetn", "xdut.xpfd.xhold", "xdut.xpfd.xreset",
              "xdut.xvco.xring.xtune.", "xdut.xvco.xring.xrep.", "xdut.xvco.xring.vfine", "xdut.xvco.xring.vbp")


def start_state(corner, folder, band):
    raw = os.path.join(folder, f"state_band{band}.raw")
    text = deck(corner, band, "0 0 1 0", 0.0, raw, op_only=True)
    spice.run(text, f"state_band{band}", folder)
    state = {}
    for name, values in spice.read_raw(raw).items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node or not node.startswith(STATE_KEEP) or node.startswith(STATE_SKIP):
            continue
        state[node] = float(values[0])
    if not state:
        raise spice.SimulationError(f"state_band{band}: no node voltages in the operating point")
    return state


def state_lines(state, per_line=6):
    items = [f"v({node})={value:.6f}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


# The preset goes on C1 alone and vctrl follows through R. With vctrl fixed as well, the
# transient's operating point fails at ff.
PRESET_NODES = ("xdut.xlf.zero",)


# FORCED-VCTRL RUNS

def forced_run(corner, folder, band, vctrl, tag, state):
    raw = os.path.join(folder, f"forced_{tag}.raw")
    reference = reference_pwl(1e-9, int(FORCED_STOP / T_REF) + 1, corner["vdd"])
    text = deck(corner, band, reference, FORCED_STOP, raw, vforce=vctrl,
                vectors=["v(xdut.ref)", "v(ref_in)", "v(xdut.fb)", "v(clk_i)"], state=state)
    simulate(text, f"forced_{tag}", folder)
    waves = spice.read_raw(raw)
    level = corner["vdd"] / 2
    clock = measure.crossings(waves["time"], waves["v(clk_i)"], level)
    window = clock[(clock > FORCED_START) & (clock < FORCED_STOP)]
    if window.size < 8:
        raise spice.SimulationError(f"forced run {tag}: the ring gave {window.size} edges")
    frequency = (window.size - 1) / (window[-1] - window[0])
    return {
        "frequency": frequency,
        "fb": measure.crossings(waves["time"], waves["v(xdut.fb)"], level),
        "buffer_delay": buffer_delay(waves, level),
    }


def buffer_delay(waves, level):
    pad = measure.crossings(waves["time"], waves["v(ref_in)"], level)
    inner = measure.crossings(waves["time"], waves["v(xdut.ref)"], level)
    if pad.size == 0 or inner.size == 0:
        raise spice.SimulationError("no reference edge through ref_buf")
    return float(inner[0] - pad[0])


def find_preset(corner, folder, aim=VCTRL_AIM):
    """Band and vctrl that give exactly 4.0 GHz, from forced runs of the whole deck."""
    vdd = corner["vdd"]
    v_mid = vdd / 2
    band = PRESET_BAND[corner["name"]]
    runs = 0
    tried = {}
    for _ in range(4):
        state = start_state(corner, folder, band)
        result = forced_run(corner, folder, band, v_mid, f"band{band}", state)
        runs += 1
        tried[band] = (result, state)
        offset = round((F_TARGET - result["frequency"]) / BAND_STEP_HZ)
        if offset == 0 or not 0 <= band + offset <= 15:
            break
        # At ff bands 7 and 8 sit 115 and 120 MHz either side of 4.0 GHz at v_mid, and each
        # pointed at the other.
        if band + offset in tried:
            band = min(tried, key=lambda b: abs(F_TARGET - tried[b][0]["frequency"]))
            result, state = tried[band]
            break
        band += offset
    points = [(v_mid, result)]
    vctrl = v_mid + (F_TARGET - result["frequency"]) / KVCO_GUESS
    for attempt in range(6):
        result = forced_run(corner, folder, band, vctrl, f"v{attempt}", state)
        runs += 1
        points.append((vctrl, result))
        (v_a, r_a), (v_b, r_b) = points[-2], points[-1]
        kvco = (r_b["frequency"] - r_a["frequency"]) / (v_b - v_a)
        if kvco <= 0:
            raise spice.SimulationError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
        error = (F_TARGET - r_b["frequency"]) / kvco
        # The last secant step is taken without a run of its own. A preset left up to 1 mV off
        # starts a tail with the filter zero's 30-cycle time constant, which moved the mean phase
        # 2.7 ps across the locked window at tt.
        if abs(error) < aim:
            return band, vctrl + error, kvco, result, runs, state
        vctrl += error
    raise spice.SimulationError(f"vctrl for 4.0 GHz not found within {VCTRL_TOLERANCE * 1e3:.0f} mV")


def regular_start(edges, count=1, tolerance=0.01):
    """First feedback edge after which the divider gives whole reference periods."""
    periods = np.diff(edges)
    for index in range(len(periods) - count + 1):
        if np.all(np.abs(periods[index:index + count] - T_REF) < tolerance * T_REF):
            return edges[index]
    raise spice.SimulationError("the divider gave no regular feedback in the forced run")


def start_timing(forced, phase_error):
    """Hold window over the divider's power-up edges, and the pad edge that puts the reference
    phase_error ahead of the first regular feedback edge."""
    feedback = regular_start(forced["fb"])
    early = forced["fb"][forced["fb"] < feedback]
    hold = None
    if early.size:
        hold = (max(EDGE, early[0] - HOLD_MARGIN), early[-1] + HOLD_MARGIN)
    pad = feedback - phase_error - forced["buffer_delay"]
    if hold is not None and hold[1] + EDGE > pad - EDGE:
        raise spice.SimulationError("the divider's power-up edges run into the first reference edge")
    return hold, pad


def compensated_preset(corner, folder, band, vctrl, hold, state):
    """C1 preset that reaches vctrl when the hold ends.

    While the hold is on, the v_mid switch pulls C1 towards v_mid, so the preset is moved by what a
    short run of the same deck shows at the release.
    """
    if hold is None:
        return vctrl
    release = hold[1] + EDGE
    preset = vctrl
    for attempt in range(2):
        raw = os.path.join(folder, f"preset_{attempt}.raw")
        text = deck(corner, band, reference_pwl(release + T_REF, 1, corner["vdd"]), release, raw,
                    vpreset=preset, vectors=["v(xdut.xlf.zero)"], hold=hold, state=state,
                    reference_edge=release + T_REF)
        simulate(text, f"preset_{attempt}", folder)
        held = spice.read_raw(raw)["v(xdut.xlf.zero)"][-1]
        preset += vctrl - held
    return preset


# BENCHES

def release_time(hold):
    return hold[1] + EDGE if hold else 0.0


def after_start(fb, ref, release=0.0):
    """Feedback edges from a quarter period before the first reference edge and from the hold's
    release on.

    Earlier edges are the divider leaving its power-up state while the PFD is held. The last of
    them fell 23 ps after the quarter-period mark in the lock bench at tt.
    """
    return fb[(fb > ref[0] - T_REF / 4) & (fb > release)]


def on_one_step(run):
    """Runs the preset search and the settling run at one step: if any of them stalls at the
    largest step, all of them run again at the fallback step."""
    try:
        return run()
    except StepChanged as stalled:
        print(f"{stalled} stalled at {MAX_STEP * 1e12:.1f} ps; every run again at {FALLBACK_STEP * 1e12:.1f} ps",
              file=sys.stderr)
    return run()


def lock_settle_cycles(loop, aim=LOCK_VCTRL_AIM):
    """Fewest reference cycles before the measured window after which the model's drift across
    the window stays within SETTLED_DRIFT, for a preset up to `aim` off either way."""
    t = np.arange(MAX_SETTLE_CYCLES + LOCKED_CYCLES) * loop.t_ref
    block = LOCKED_CYCLES // 2
    drifts = []
    for vctrl_error in (-aim, 0.0, aim):
        error = loop_model.phase_error(loop, t, PHASE_ERROR, vctrl_error)
        means = np.convolve(error, np.ones(block) / block, mode="valid")
        drifts.append(np.abs(means[block:] - means[:-block]))
    outside = np.nonzero(np.max(drifts, axis=0) > SETTLED_DRIFT)[0]
    settle = int(outside[-1]) + 1 if outside.size else 0
    if settle > MAX_SETTLE_CYCLES:
        raise spice.SimulationError(f"the model does not settle within {MAX_SETTLE_CYCLES} cycles")
    return max(settle, LOCKED_CYCLES)


def run_lock(corner, folder):
    def run():
        band, vctrl, kvco, forced, runs, state = find_preset(corner, folder, LOCK_VCTRL_AIM)
        loop_filter = blocks.filter_values(os.environ.get("SIGNOFF_NETLIST", ""), corner["rscale"],
                                           corner["cscale"])
        loop = loop_model.design(N, corner["rscale"], corner["cscale"], kvco=kvco,
                                 r=loop_filter["r_nominal_ohm"], c1=loop_filter["c1_nominal_f"])
        settle = lock_settle_cycles(loop)
        cycles = settle + LOCKED_CYCLES
        hold, start = start_timing(forced, PHASE_ERROR)
        preset = compensated_preset(corner, folder, band, vctrl, hold, state)
        tstop = start + (cycles + 0.5) * T_REF
        text = deck(corner, band, reference_pwl(start, cycles + 1, corner["vdd"]), tstop, raw,
                    vpreset=preset, hold=hold, state=state, reference_edge=start)
        simulate(text, "lock", folder)
        return band, vctrl, kvco, runs, settle, hold

    raw = os.path.join(folder, "lock.raw")
    band, vctrl, kvco, runs, settle, hold = on_one_step(run)
    waves = spice.read_raw(raw)
    level = corner["vdd"] / 2
    ref = measure.crossings(waves["time"], waves["v(xdut.ref)"], level)
    fb = after_start(measure.crossings(waves["time"], waves["v(xdut.fb)"], level), ref, release_time(hold))
    _, errors = measure.phase_errors(ref, fb)
    phase_ps, drift_ps = measure.settle_figures(errors, LOCKED_CYCLES, LOCKED_CYCLES // 2)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"hold_release_ns = {(hold[1] if hold else 0.0) * 1e9:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"forced_runs = {runs}")
    print(f"max_step_ps = {STEP['max'] * 1e12:.1f}")
    print(f"settle_cycles = {settle}")
    print(f"vctrl_end_v = {waves['v(vctrl)'][-1]:.4f}")
    print(f"phase_ps = {phase_ps:.3f}")
    print(f"drift_ps = {abs(drift_ps):.3f}")


# EDGE MODEL

def model_parameters(corner, folder, band, vctrl):
    """The corner's parameter set with this bench's own pump, PFD, divider, filter and hold
    levels, and the locked band's curve moved to give 4.0 GHz at the locked vctrl.

    The ring's band table is the model bench's; the forced runs of the whole deck place the
    locked band on it, and the locked run uses no other band.
    """
    with open(os.path.join(edge.PARAMS_FOLDER, f"{corner['name']}.json")) as handle:
        data = json.load(handle)
    pump, levels = blocks.pump_and_levels(corner, folder)
    loop_filter = blocks.filter_values(os.environ.get("SIGNOFF_NETLIST", ""), corner["rscale"], corner["cscale"])
    data["pump"] = pump
    data["hold"].update(levels)
    data["filter"] = {key: loop_filter[key] for key in ("r_ohm", "c1_f", "c2_f")}
    data["pfd"] = {"both_high_s": blocks.pfd_width(corner, folder)}
    data["divider"] = {"delay_s": blocks.divider_delay(corner, folder)}
    table = edge.Params.from_dict(data)
    offset = F_TARGET - float(table.band_frequency(band, vctrl))
    data["ring"]["band_hz"][band] = [value + offset for value in data["ring"]["band_hz"][band]]
    return edge.Params.from_dict(data)


def model_step_errors(params, band, vctrl, phase, cycles):
    """Edge model started in lock at `phase`, the reference moved by REFERENCE_STEP; the errors
    of the `cycles` reference edges after the step."""
    loop = edge.EdgeLoop.in_lock(params, band, 2, vctrl=vctrl, phase=phase)
    loop.shift_reference(REFERENCE_STEP)
    references, feedback = [], []
    for _ in range(cycles + 2):
        feedback += loop.run_reference_cycle()
        references.append(loop.time)
    _, errors = measure.phase_errors(np.array(references), np.array(feedback))
    if errors.size < cycles:
        raise spice.SimulationError(f"the edge model gave {errors.size} paired edges after the step")
    return errors[:cycles]


def run_loop(corner, folder):
    def run():
        band, vctrl, kvco, forced, runs, state = find_preset(corner, folder)
        hold, start = start_timing(forced, 0.0)
        preset = compensated_preset(corner, folder, band, vctrl, hold, state)
        tstop = start + (cycles + 0.5) * T_REF
        reference = reference_pwl(start, cycles + 1, corner["vdd"], LEAD_CYCLES + WINDOW_CYCLES, REFERENCE_STEP)
        text = deck(corner, band, reference, tstop, raw, vpreset=preset, hold=hold, state=state,
                    reference_edge=start)
        simulate(text, "loop", folder)
        return band, vctrl, kvco, runs, hold

    cycles = LEAD_CYCLES + WINDOW_CYCLES + STEP_CYCLES
    raw = os.path.join(folder, "loop.raw")
    band, vctrl, kvco, runs, hold = on_one_step(run)
    waves = spice.read_raw(raw)
    level = corner["vdd"] / 2
    t = waves["time"]
    ref = measure.crossings(t, waves["v(xdut.ref)"], level)
    fb = after_start(measure.crossings(t, waves["v(xdut.fb)"], level), ref, release_time(hold))
    clock = measure.crossings(t, waves["v(clk_i)"], level)
    ref_times, errors = measure.phase_errors(ref, fb)
    window_start, window_end = ref[LEAD_CYCLES], ref[LEAD_CYCLES + WINDOW_CYCLES]
    locked = (ref_times >= window_start) & (ref_times < window_end)
    stepped = ref_times >= window_end
    _, window_drift = measure.settle_figures(errors[locked], WINDOW_CYCLES, WINDOW_CYCLES // 2)
    edges = clock[(clock >= window_start) & (clock < window_end)][:WINDOW_CYCLES * N]
    power = -np.mean(waves["i(vdd)"][(t >= window_start) & (t < window_end)]) * corner["vdd"]
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"hold_release_ns = {(hold[1] if hold else 0.0) * 1e9:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"forced_runs = {runs}")
    print(f"max_step_ps = {STEP['max'] * 1e12:.1f}")
    print(f"window_drift_ps = {abs(window_drift):.3f}")
    print(f"count_error = {measure.count_error(clock, ref[LEAD_CYCLES:], N)}")
    print(f"correction_sign = {measure.correction_sign(errors[locked], errors[stepped], REFERENCE_STEP)}")
    print(f"spur_dbc = {measure.spur_dbc(edges, F_REF):.2f}")
    print(f"dj_pp_ps = {measure.deterministic_jitter(edges, N):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"static_phase_ps = {np.mean(errors[locked]) * 1e12:.2f}")

    # the same step in the edge model, started at the transistors' phase just before it
    params = model_parameters(corner, folder, band, vctrl)
    after = errors[stepped]
    before = np.mean(errors[locked][-BEFORE_STEP_CYCLES:])
    modelled = model_step_errors(params, band, vctrl, before, after.size)
    print(f"model_error_pct = {100 * np.max(np.abs(after - modelled)) / REFERENCE_STEP:.2f}")
    print(f"model_kvco_ghz_per_v = {params.kvco(band, vctrl) / 1e9:.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("lock", "loop"):
        print("usage: python3 -m benches.loop lock|loop", file=sys.stderr)
        return 2
    corner = spice.corner()
    folder = spice.work_dir()
    if corner["name"] in FALLBACK_CORNERS:
        STEP["max"] = FALLBACK_STEP
    try:
        if argv[1] == "lock":
            run_lock(corner, folder)
        else:
            run_loop(corner, folder)
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
