import json
import math
import os
import re
import resource
import sys

import numpy as np

from benches import blocks, measure, mismatch, spice
from model import edge

N = 16
F_TARGET = N * blocks.F_REF
T_TARGET = 1.0 / F_TARGET
SEEDS = tuple(range(1, 17))
BITS = 4
CODES = tuple(range(1 << BITS))
NEUTRAL = 8

# RUN PLAN
# The step is the ring decks' largest: 1.5 ps moves duty by 0.01% and quadrature by 0.05 deg,
# 4 ps moves them five times as much.
MAX_STEP = 3e-12
BIT_EDGE = 20e-12
KICK_CHARGE = 0.7e-15           # C into stage 1, as the ring decks' step of vdd through 1 fF
KICK_EDGE = 10e-12
# Mismatch moves the ring by tens of percent at one band and vctrl, so every seed gets its own
# band and vctrl of 4.0 GHz from short starts of the ring.
PROBE = 1.4e-9                  # two whole cycles after the first two at 3 GHz, the start slower at ss
PROBE_ON = 1.0e-9               # the ring carried on into another band settles within two cycles
PROBE_ON_CYCLES = 4.4
FREQUENCY_TOLERANCE = 0.01      # of F_TARGET; duty and quadrature move with it by a share of it
PROBE_TRIES = 8
# The converters' AC-coupled inputs settle their bias with a time constant near 1.5 ns: duty is
# 0.13% short of its final value 2 ns after the ring starts, and 0.03% short after 4 ns. The
# codes far from 8 come first, so the ones the duty loop visits most are measured last.
START = 4e-9
SEQUENCE = (0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)
# A code change falls ALIGN before a rising edge of clk_i: the next cycle of I, and of Q a quarter
# cycle later, is measured, and the change after it comes before the edge that follows. The edges
# may then move 45 ps either way before a measured cycle is missed.
CYCLES_PER_CODE = 2
ALIGN = 125e-12
SWITCH_SETTLE = 60e-12          # from the end of a code change to the first measured edge
FINAL_SETTLE = 150e-12
FINAL_STOP = 3.6 * T_TARGET
DRIFT_LIMIT_PCT = 0.1           # final run against the stepping run at the same code

# DUTY LOOP
TRACK = 4                       # agreeing pairs in one direction for a tracking step
TRACK_PAIRS = 4 * TRACK * len(CODES)

# TEMPERATURE CASE
COLD = -40.0
HOT = 125.0

# START STATE
# With mismatch the converters' latches, the prescalers' dynamic nodes and the ring give Newton
# several DC solutions, and for some seeds it finds none. The nominal deck's operating point as
# .nodeset helps most seeds; where a start still fails, an operating point with a tenfold rshunt,
# which converges, sets these nodes as initial conditions, and the run's own operating point
# solves the bias, tune_vi and the replica, which the larger rshunt would have moved.
STATE_RSHUNT = "1e8"
STATE_KEEP = ("xvco.", "xprescaler.", "clk_", "div_clk", "half")
STATE_SKIP = ("xvco.xring.xtune.", "xvco.xring.xrep.", "xvco.xring.vfine", "xvco.xring.vbp")
MIN_STATE_NODES = 50

VECTORS = ("clk_i", "clk_ib", "clk_q", "clk_qb")
SOURCE_NODES = ("vdd", "en", "vctls", "b3", "b2", "b1", "b0", "ti3", "ti2", "ti1", "ti0", "tq3", "tq2", "tq1", "tq0")


class RuleError(ValueError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bits(code):
    return [(code >> k) & 1 for k in reversed(range(BITS))]


# DECK

def trim_sources(schedule, vdd):
    """Trim bits of I and Q, driven straight as the band bits are; schedule rows are
    (time, code_i, code_q), each code held until the next row."""
    lines = []
    for side, column in (("i", 1), ("q", 2)):
        for index in range(BITS):
            bit = f"t{side}{BITS - 1 - index}"
            levels = [vdd * bits(row[column])[index] for row in schedule]
            if len(set(levels)) == 1:
                lines.append(f"v{bit} {bit} 0 {levels[0]}")
                continue
            points = [f"0 {levels[0]}"]
            for row, before, after in zip(schedule[1:], levels[:-1], levels[1:]):
                points.append(f"{row[0]:.5e} {before} {row[0] + BIT_EDGE:.5e} {after}")
            lines.append(f"v{bit} {bit} 0 pwl({' '.join(points)})")
    return lines


def detector_lines():
    """The duty detectors on clk_i, clk_ib and clk_q, clk_qb.

    STAND-IN until duty_avg lands: its RC averages, 200 kOhm into 100 fF (20 ns), as the load
    the detector puts on the outputs.
    """
    lines = []
    for side in ("i", "q"):
        for suffix in ("", "b"):
            node = f"clk_{side}{suffix}"
            lines += [f"rstand_{side}{suffix} {node} avg_{side}{suffix} {{200k*rscale}}",
                      f"cstand_{side}{suffix} avg_{side}{suffix} 0 {{100f*cscale}}"]
    return lines


def deck(corner, band, vctrl, schedule, stop, name, temp=None, state=None, guess=None, kick=True,
         operating_point=False, rshunt="1e9"):
    """Ring from bias_gen, both converters with their buffers, the divider's and the dummy
    prescaler, the duty detectors and the output loads, vctrl forced behind 100 Ohm."""
    vdd = corner["vdd"]
    lines = [
        "iq: ring, converters, buffers, prescalers and duty detectors",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("ring").rstrip(),
        spice.circuit_include("vco").rstrip(),
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["", *blocks.supply_and_bias(vdd), "",
              "* CONTROL",
              f"vctl vctls 0 {vctrl:.5f}",
              "rctl vctls vctrl 100",
              "cpad vctrl 0 5f"]
    lines += [f"v{bit} {bit} 0 {level}" for bit, level in blocks.band_levels(band, vdd).items()]
    lines += ["", "* TRIM CODES", *trim_sources(schedule, vdd)]
    lines += [
        "",
        "* OSCILLATOR AND OUTPUTS",
        "xvco vctrl v_tune nbias vswing b3 b2 b1 b0 ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 clk_i clk_ib clk_q clk_qb",
        "+ div_clk vdd 0 vco",
        "cload_i clk_i 0 10f",
        "cload_ib clk_ib 0 10f",
        "cload_q clk_q 0 10f",
        "cload_qb clk_qb 0 10f",
        # the divider's prescaler, with the counter's clock inverter as its load
        "xprescaler div_clk half vdd 0 tspc_div2",
        "npcounter halfb half vdd vdd pmos_lvt l=20n nfin=2",
        "nncounter halfb half 0 0 nmos_lvt l=20n nfin=2",
        "",
        "* DUTY DETECTORS",
        *detector_lines(),
        "",
        "* WIRE LOAD",
    ]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("nbias", "vswing", "v_tune", "v_lo", "v_mid", "v_hi",
                                                         "icp", "icmp", "div_clk", "half", "halfb")]
    if kick:
        # a charge into stage 1 starts the ring; a capacitor there would load it against stage 3
        peak = KICK_CHARGE / KICK_EDGE
        lines += ["", "* START-UP",
                  f"ikick 0 xvco.s1p pwl(0 0 5p 0 {5e-12 + KICK_EDGE:.4e} {peak:.4e} {5e-12 + 2 * KICK_EDGE:.4e} 0)"]
    if state:
        lines += ["", "* STATE", f'.include "{state}"']
    if guess:
        lines += ["", "* FIRST GUESS OF THE OPERATING POINT", f'.include "{guess}"']
    lines += [
        "",
        f".options klu rshunt={rshunt} method=trap",
        ".control",
        "set num_threads=1",
    ]
    if operating_point:
        lines += ["op", f"wrnodev {name}.ic"]
    else:
        lines += [
            f"tran {MAX_STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}",
            "rusage all",
            f"wrnodev {name}.ic",
            f"wrdata {name}.txt {' '.join(f'v({vector})' for vector in VECTORS)}",
        ]
    return blocks.finish(lines)


def carried_state(path, out_path, kept_nodes=lambda node: node not in SOURCE_NODES, card=".ic"):
    """The node voltages that wrnodev wrote, of the nodes that kept_nodes accepts, as .ic or
    .nodeset lines."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing state file {path}")
    kept = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line.strip(), re.I)
            if not match:
                continue
            node, value = match.group(1).lower(), match.group(2)
            try:
                float(value)
            except ValueError:
                raise spice.SimulationError(f"{path}: unreadable value '{value}' for {node}") from None
            if kept_nodes(node):
                kept.append(f"{card} v({node})={value}")
    if len(kept) < MIN_STATE_NODES:
        raise spice.SimulationError(f"{path}: {len(kept)} node voltages, the run's state is not there")
    with open(out_path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return os.path.abspath(out_path)


def latch_node(node):
    return node.startswith(STATE_KEEP) and not node.startswith(STATE_SKIP)


# MEASUREMENT

def _edges(time, wave, level, name):
    try:
        return (measure.crossings(time, wave, level),
                measure.crossings(time, wave, level, rising=False))
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def whole_cycles(time, wave, level, start, stop, name="clock"):
    """Rising edges that open and close whole cycles inside (start, stop), and each cycle's fall."""
    rising, falling = _edges(time, wave, level, name)
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 2:
        raise ValueError(f"{name}: no whole cycle between {start:.4g} and {stop:.4g} s")
    falls = []
    for first, second in zip(inside[:-1], inside[1:]):
        between = falling[(falling > first) & (falling < second)]
        if between.size != 1:
            raise ValueError(f"{name}: {between.size} falling edges in the cycle from {first:.6g} s")
        falls.append(between[0])
    return inside, np.array(falls)


def mean_between(time, wave, start, stop):
    """Time average of a sampled wave from start to stop, ends interpolated."""
    inner = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inner], [stop]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inner], [np.interp(stop, time, wave)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def duty(time, clock, complement, level, start, stop, name="clock"):
    """Duty of clock at level over its whole cycles in (start, stop), and the mean of
    clock - complement over the same cycles, which the detector's averages settle to."""
    time = np.asarray(time, dtype=float)
    rising, falls = whole_cycles(time, np.asarray(clock, dtype=float), level, start, stop, name)
    high = np.sum(falls - rising[:-1])
    span = rising[-1] - rising[0]
    difference = (mean_between(time, np.asarray(clock, dtype=float), rising[0], rising[-1])
                  - mean_between(time, np.asarray(complement, dtype=float), rising[0], rising[-1]))
    return {"duty_pct": 100.0 * high / span, "difference_v": difference, "cycles": int(rising.size - 1),
            "period_s": span / (rising.size - 1)}


def quadrature(time, clock_i, clock_q, level, start, stop):
    """Phase of Q's rising edge after I's rising edge, in degrees of each I cycle, minus 90;
    the mean over I's whole cycles in (start, stop). Q lags I by 90 degrees in this ring."""
    time = np.asarray(time, dtype=float)
    rising_i, _ = whole_cycles(time, np.asarray(clock_i, dtype=float), level, start, stop, "clk_i")
    rising_q, _ = _edges(time, np.asarray(clock_q, dtype=float), level, "clk_q")
    phases = []
    for first, second in zip(rising_i[:-1], rising_i[1:]):
        inside = rising_q[(rising_q >= first) & (rising_q < second)]
        if inside.size != 1:
            raise ValueError(f"clk_q: {inside.size} rising edges in the I cycle from {first:.6g} s")
        phases.append(360.0 * (inside[0] - first) / (second - first))
    return float(np.mean(phases)) - 90.0


def slot_figures(table, level, schedule, windows):
    """Duty and detector difference of I and Q in the window of every code of the stepping run."""
    rows = []
    for (_, code_i, code_q), (opens, closes) in zip(schedule, windows):
        row = {"code_i": code_i, "code_q": code_q}
        for side in ("i", "q"):
            row[side] = duty(table["time"], table[f"clk_{side}"], table[f"clk_{side}b"], level, opens, closes,
                             name=f"clk_{side}")
            if row[side]["cycles"] != 1:
                raise ValueError(f"clk_{side}: {row[side]['cycles']} cycles in the window from {opens:.6g} s")
        rows.append(row)
    return rows


# DUTY LOOP RULE

def _table(values, name, kind=float):
    if values is None or len(values) != len(CODES):
        raise RuleError(f"{name} needs one value for each of the {len(CODES)} codes")
    try:
        table = [kind(value) for value in values]
    except (TypeError, ValueError):
        raise RuleError(f"{name} holds a value that is not a number") from None
    if kind is float and not all(np.isfinite(table)):
        raise RuleError(f"{name} holds a value that is not finite")
    return table


def offset_code(decisions):
    """Successive approximation from the MSB; decisions[code] is the comparator's hi at that
    trial code with both inputs on one average. hi clears the bit under trial."""
    if decisions is None or len(decisions) != len(CODES):
        raise RuleError(f"offset decisions need one value for each of the {len(CODES)} codes")
    if not all(value in (0, 1) for value in decisions):
        raise RuleError("an offset decision is neither 0 nor 1")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        code = code if decisions[trial] else trial
    return code


def pair(difference, residue):
    """Reading of one chopped pair: +1 both say duty high, -1 both say low, 0 they disagree.

    The comparator says hi when inp - inn exceeds its residual offset. With chop = 0 inp is the
    average of clk; with chop = 1 the averages swap and the logic inverts the decision.
    """
    high_unchopped = difference > residue
    high_chopped = not (-difference > residue)
    if high_unchopped and high_chopped:
        return 1
    if not high_unchopped and not high_chopped:
        return -1
    return 0


def first_trim(differences, residue, start=NEUTRAL):
    """Code where the first trim ends, the codes it passed and why it ended."""
    differences = _table(differences, "differences")
    residue = float(residue)
    code, direction, path = start, 0, [start]
    while True:
        reading = pair(differences[code], residue)
        if reading == 0:
            return code, path, "disagreeing pair"
        step = -reading
        if direction and step != direction:
            return code, path, "reversal"
        if not 0 <= code + step <= CODES[-1]:
            return code, path, "held at an end"
        code += step
        direction = step
        path.append(code)


def track(differences, residue, start, pairs=TRACK_PAIRS):
    """Codes that tracking settles on from start: one step after TRACK agreeing pairs in one
    direction, a disagreeing pair clears the count. Returns the codes of the last 2 TRACK pairs."""
    differences = _table(differences, "differences")
    residue = float(residue)
    if start not in CODES:
        raise RuleError(f"start code {start!r} is not a code")
    code, count, last, visited = start, 0, 0, []
    for _ in range(pairs):
        reading = pair(differences[code], residue)
        if reading == 0:
            count, last = 0, 0
        else:
            count = count + 1 if reading == last else 1
            last = reading
            if count == TRACK:
                code = min(max(code - reading, CODES[0]), CODES[-1])
                count = 0
        visited.append(code)
    return sorted(set(visited[-2 * TRACK:]))


# COMPARATOR

def comparator_trim(corner, folder, seed, side, temp=None):
    """Offset decisions at every trim code and the residual offset (V) at the chosen code.

    STAND-IN until benches/comparator.py lands: a comparator without offset whose trim moves it
    by 1 mV a code. It is printed as a stand-in.
    """
    step = 1e-3
    decisions = [1 if (code - NEUTRAL) * step > 0 else 0 for code in CODES]
    code = offset_code(decisions)
    return {"decisions": decisions, "code": code, "residue_v": -(code - NEUTRAL) * step, "stand_in": True}


# RUNS

def nearest_band(params, scale=1.0):
    """The band that the logic's search keeps: nearest to 4.0 GHz with vctrl held at v_mid, on the
    parameter set's band table scaled by the seed's share."""
    v_mid = params.vc_hold_levels["v_mid"]
    errors = [abs(scale * float(params.band_frequency(band, v_mid)) - F_TARGET) for band in range(edge.BAND_COUNT)]
    return int(np.argmin(errors))


def ring_point(corner):
    """Band and vctrl of 4.0 GHz at the corner, from the committed parameter set that the model
    bench fits from the same blocks."""
    try:
        params = edge.load(corner["name"])
    except edge.ParameterError as error:
        raise spice.SimulationError(f"no parameter set for corner {corner['name']}: {error}") from None
    band = nearest_band(params)
    vctrl = params.locked_vctrl(band, N)
    if vctrl is None:
        raise spice.SimulationError(f"band {band} does not reach {F_TARGET / 1e9:g} GHz")
    return {"params": params, "band": band, "vctrl": vctrl}


def first_guess(corner, folder, point, temp):
    """Operating point of the deck without mismatch at the corner's band and vctrl, as .nodeset
    lines. From it every seed's operating point takes tens of iterations, not over a thousand."""
    key = "guess" if temp is None else f"guess_{temp:g}"
    if key not in point:
        name = "nominal" if temp is None else f"nominal_t{temp:g}"
        text = deck(corner, point["band"], point["vctrl"], [(0.0, SEQUENCE[0], SEQUENCE[0])], 0.0, name, temp,
                    kick=False, operating_point=True)
        spice.run(text, name, folder)
        point[key] = carried_state(os.path.join(folder, f"{name}.ic"),
                                   os.path.join(folder, f"{name}_nodeset.inc"), card=".nodeset")
    return point[key]


def segment(corner, folder, seed, band, vctrl, schedule, stop, name, temp=None, state=None, guess=None):
    """One mismatched run, carried on from state or started with the kick; returns its waves, the
    node voltages at its end and the count of mismatched devices.

    A start's operating point is tried with guess, then without it, then from the latches' state."""
    def run(state, guess, kick, operating_point=False, tag="", rshunt="1e9"):
        text = deck(corner, band, vctrl, schedule, stop, name + tag, temp, state, guess, kick, operating_point,
                    rshunt)
        expanded, devices = mismatch.expand(text, seed)
        spice.run(expanded, name + tag, folder)
        return len(devices)

    if state:
        devices = run(state, guess, kick=False)
    else:
        try:
            devices = run(None, guess, kick=True)
        except spice.SimulationError:
            try:
                devices = run(None, None, kick=True)
            except spice.SimulationError:
                run(None, None, kick=False, operating_point=True, tag="_op", rshunt=STATE_RSHUNT)
                latches = carried_state(os.path.join(folder, f"{name}_op.ic"),
                                        os.path.join(folder, f"{name}_op_latches.ic"), latch_node)
                devices = run(latches, None, kick=True)
    table = spice.read_table(os.path.join(folder, f"{name}.txt"), list(VECTORS))
    if table["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: the run ends at {table['time'][-1]:.4g} s of {stop:.4g} s")
    return table, os.path.join(folder, f"{name}.ic"), devices


def carried_on(end, name, nodes=lambda node: node not in SOURCE_NODES):
    """The state at the end of a run as .ic lines for the next one."""
    return carried_state(end, os.path.join(os.path.dirname(end), f"{name}.ic"), nodes)


def probe(corner, folder, seed, point, band, vctrl, temp, name, before=None, stop=PROBE):
    """Frequency and phase of clk_i, from a fresh start of the ring or, with the end of an earlier
    run as before, from its ring, latches and prescalers with the bias solved again.

    A fresh start leaves out the kick's own crossing and a first cycle 2% fast; a run carried on
    leaves out two cycles."""
    state = carried_on(before, f"{name}_latches", latch_node) if before else None
    table, end, devices = segment(corner, folder, seed, band, vctrl, [(0.0, SEQUENCE[0], SEQUENCE[0])], stop,
                                  name, temp, state, first_guess(corner, folder, point, temp))
    level = corner["vdd"] / 2
    try:
        rising = measure.crossings(table["time"], table["clk_i"], level)
        skipped = 2
        if rising.size < skipped + 2:
            raise ValueError(f"clk_i: {rising.size} rising edges in the run")
        figures = duty(table["time"], table["clk_i"], table["clk_ib"], level, rising[skipped], stop, "clk_i")
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return 1.0 / figures["period_s"], rising[-1] - stop, end, devices


def bracketing_band(readings):
    """Of two neighbouring bands whose readings at v_mid bracket 4.0 GHz, the nearer; else None."""
    for band in sorted(readings):
        if band + 1 in readings and readings[band] <= F_TARGET < readings[band + 1]:
            return band if F_TARGET - readings[band] < readings[band + 1] - F_TARGET else band + 1
    return None


def start_up(corner, folder, seed, point, temp=None, tag=""):
    """Band and vctrl of 4.0 GHz for this seed, as the loop's search and lock would find them.

    With vctrl at v_mid the bands are read, from the corner's band towards 4.0 GHz, until two
    neighbours bracket it, and the nearer is kept, as the search does. In that band vctrl moves on
    the band table's curve scaled to the reading, then on the line through the last two readings,
    until the ring runs within FREQUENCY_TOLERANCE of 4.0 GHz. The ring is carried on from run to
    run with its bias solved again, so the replica's lag stays out of the readings."""
    params = point["params"]
    v_mid = params.vc_hold_levels["v_mid"]
    name = f"seed{seed:02d}{tag}_probe"
    last = {"runs": 0, "end": None, "elapsed": 0.0}

    def reading(band, vctrl):
        if last["runs"] == PROBE_TRIES:
            raise spice.SimulationError(f"seed {seed}{tag}: no band and vctrl within {FREQUENCY_TOLERANCE:.1%} "
                                        f"of 4.0 GHz in {PROBE_TRIES} runs")
        # a run carried on reads whole cycles after two, even 10% slower than the last reading
        stop = max(PROBE_ON, PROBE_ON_CYCLES / last["frequency"]) if last["end"] else PROBE
        frequency, phase, end, devices = probe(corner, folder, seed, point, band, vctrl, temp,
                                               f"{name}{last['runs']}", last["end"], stop)
        last.update(band=band, vctrl=vctrl, frequency=frequency, phase=phase, end=end, devices=devices,
                    runs=last["runs"] + 1, elapsed=last["elapsed"] + stop)
        return frequency

    # SEARCH AT V_MID
    at_mid, band = {}, point["band"]
    while True:
        at_mid[band] = reading(band, v_mid)
        chosen = bracketing_band(at_mid)
        if chosen is not None:
            band = chosen
            break
        step = 1 if at_mid[band] < F_TARGET else -1
        guess = nearest_band(params, at_mid[band] / float(params.band_frequency(band, v_mid)))
        following = guess if (guess - band) * step > 0 and guess not in at_mid else band + step
        if not 0 <= following < edge.BAND_COUNT:
            break
        band = following

    # LOCK
    points = [(v_mid, at_mid[band])]
    while abs(points[-1][1] / F_TARGET - 1) >= FREQUENCY_TOLERANCE:
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2:]
            vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        else:
            vctrl = params.locked_vctrl(band, N, scale=points[-1][1] / float(params.band_frequency(band, v_mid)))
        if vctrl is None or not blocks.WINDOW_EDGE <= vctrl <= corner["vdd"] - blocks.WINDOW_EDGE:
            readings = ", ".join(f"{f / 1e9:.3f} GHz at {v:.3f} V" for v, f in points)
            raise spice.SimulationError(f"seed {seed}{tag}: band {band} needs vctrl beyond the control window "
                                        f"for 4.0 GHz ({readings})")
        points.append((vctrl, reading(band, vctrl)))
    if (last["band"], last["vctrl"]) != (band, points[-1][0]):
        reading(band, points[-1][0])
    return {"band": band, "vctrl": last["vctrl"], "frequency": last["frequency"], "phase": last["phase"],
            "elapsed": last["elapsed"], "state": carried_on(last["end"], f"{name}{last['runs'] - 1}_end"),
            "runs": last["runs"], "devices": last["devices"], "at_mid_hz": at_mid}


def stepping_plan(phase, period, lead):
    """Code changes two cycles apart, each ALIGN ahead of a rising edge of clk_i predicted from the
    start-up's last edge (phase) and period, and the window that holds each code's measured cycle.
    A window that misses its cycle, because an edge moved by more than ALIGN allows, fails."""
    earliest = max(lead, FINAL_SETTLE) + CYCLES_PER_CODE * period - BIT_EDGE - SWITCH_SETTLE
    first = math.ceil((earliest + ALIGN - phase) / period)
    switches = [phase + (first + CYCLES_PER_CODE * k) * period - ALIGN for k in range(len(SEQUENCE) - 1)]
    schedule = [(0.0, SEQUENCE[0], SEQUENCE[0])] + [(time, code, code) for time, code in zip(switches, SEQUENCE[1:])]
    opens = [switches[0] - CYCLES_PER_CODE * period] + switches
    windows = [(time + BIT_EDGE + SWITCH_SETTLE, time + CYCLES_PER_CODE * period) for time in opens]
    return schedule, windows, windows[-1][1]


def stepping_run(corner, folder, seed, start, temp=None, tag=""):
    """Every code on I and Q in one transient carried on from the start-up; the first code is
    held until START has passed since the ring started."""
    lead = max(START - start["elapsed"], 0.0)
    schedule, windows, stop = stepping_plan(start["phase"], 1.0 / start["frequency"], lead)
    name = f"seed{seed:02d}{tag}_steps"
    table, end, _ = segment(corner, folder, seed, start["band"], start["vctrl"], schedule, stop, name, temp,
                            start["state"])
    try:
        rows = slot_figures(table, corner["vdd"] / 2, schedule, windows)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    by_code = {side: [None] * len(CODES) for side in ("i", "q")}
    for row in rows:
        for side in ("i", "q"):
            by_code[side][row[f"code_{side}"]] = row[side]
    return {"by_code": by_code, "state": carried_on(end, f"{name}_end")}


def final_run(corner, folder, seed, start, codes, state, temp=None, tag=""):
    """The stepping run carried on at the chosen codes: duty of I and Q and quadrature."""
    name = f"seed{seed:02d}{tag}_final"
    table, _, _ = segment(corner, folder, seed, start["band"], start["vctrl"], [(0.0, codes["i"], codes["q"])],
                          FINAL_STOP, name, temp, state)
    level = corner["vdd"] / 2
    try:
        result = {side: duty(table["time"], table[f"clk_{side}"], table[f"clk_{side}b"], level, FINAL_SETTLE,
                             FINAL_STOP, name=f"clk_{side}") for side in ("i", "q")}
        result["quadrature_deg"] = quadrature(table["time"], table["clk_i"], table["clk_q"], level, FINAL_SETTLE,
                                              FINAL_STOP)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return result


def choose(by_code, comparators):
    chosen, paths, reasons = {}, {}, {}
    for side in ("i", "q"):
        differences = [figures["difference_v"] for figures in by_code[side]]
        chosen[side], paths[side], reasons[side] = first_trim(differences, comparators[side]["residue_v"])
    return chosen, paths, reasons


def trim_seed(corner, folder, seed, point, temp=None, tag="", final=True):
    """Comparator offsets, start-up at 4.0 GHz, the stepping run, the rule's codes and the final run."""
    spent = cpu_seconds()
    comparators = {side: comparator_trim(corner, folder, seed, side, temp) for side in ("i", "q")}
    comparator_cpu = cpu_seconds() - spent
    start = start_up(corner, folder, seed, point, temp, tag)
    steps = stepping_run(corner, folder, seed, start, temp, tag)
    codes, paths, reasons = choose(steps["by_code"], comparators)
    result = {"seed": seed, "comparators": comparators, "start": start, "steps": steps, "codes": codes,
              "paths": paths, "reasons": reasons, "comparator_cpu_s": comparator_cpu}
    if final:
        result["final"] = final_run(corner, folder, seed, start, codes, steps["state"], temp, tag)
    result["spice_cpu_s"] = cpu_seconds() - spent
    if not final:
        return result
    drift = {side: result["final"][side]["duty_pct"] - steps["by_code"][side][codes[side]]["duty_pct"]
             for side in ("i", "q")}
    result["drift_pct"] = max(drift.values(), key=abs)
    if abs(result["drift_pct"]) > DRIFT_LIMIT_PCT:
        raise spice.SimulationError(f"seed {seed}{tag}: the final run's duty moves {result['drift_pct']:+.3f}% "
                                    "from the stepping run's at the same code")
    return result


def error_pct(value):
    return abs(value - 50.0)


def seed_figures(result):
    steps, final = result["steps"]["by_code"], result["final"]
    return {
        "untrimmed": max(error_pct(steps[side][NEUTRAL]["duty_pct"]) for side in ("i", "q")),
        "trimmed": max(error_pct(final[side]["duty_pct"]) for side in ("i", "q")),
        "quadrature": abs(final["quadrature_deg"]),
    }


# TEMPERATURE CASE

def temperature_case(corner, folder, seed, point):
    """The seed trimmed at COLD, then the code it tracks to at HOT from there."""
    cold = trim_seed(corner, folder, seed, point, COLD, "_cold", final=False)
    hot = trim_seed(corner, folder, seed, point, HOT, "_hot", final=False)
    rows = {}
    for side in ("i", "q"):
        differences = [figures["difference_v"] for figures in hot["steps"]["by_code"][side]]
        cold_code = cold["codes"][side]
        tracked = track(differences, hot["comparators"][side]["residue_v"], cold_code)
        duties = [hot["steps"]["by_code"][side][code]["duty_pct"] for code in tracked]
        rows[side] = {"cold_code": cold_code,
                      "cold_duty_pct": cold["steps"]["by_code"][side][cold_code]["duty_pct"],
                      "hot_duty_cold_code_pct": hot["steps"]["by_code"][side][cold_code]["duty_pct"],
                      "tracked_codes": tracked, "hot_duty_tracked_pct": max(duties, key=error_pct)}
    return {"seed": seed, "cold_band": cold["start"]["band"], "cold_vctrl": cold["start"]["vctrl"],
            "hot_band": hot["start"]["band"], "hot_vctrl": hot["start"]["vctrl"], "rows": rows}


# REPORT

def run(corner, folder):
    point = ring_point(corner)
    print(f"corner_band = {point['band']}")
    print(f"corner_vctrl_v = {point['vctrl']:.4f}")
    print("mismatch: delvtrand on every transistor of the IP's cells, 15 mV over the square root of its fins, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}")
    results = []
    for seed in SEEDS:
        result = trim_seed(corner, folder, seed, point)
        results.append(result)
        report_seed(result)
    figures = [seed_figures(result) for result in results]
    worst = {key: max(range(len(SEEDS)), key=lambda index: figures[index][key]) for key in figures[0]}
    untrimmed = [figure["untrimmed"] for figure in figures]
    print(f"duty_error_untrimmed_pct = {max(untrimmed):.3f}")
    print(f"duty_error_untrimmed_mean_pct = {np.mean(untrimmed):.3f}")
    for side in ("i", "q"):
        at_neutral = [result["steps"]["by_code"][side][NEUTRAL]["duty_pct"] for result in results]
        trimmed = [result["final"][side]["duty_pct"] for result in results]
        print(f"duty_untrimmed_{side}_mean_pct = {np.mean(at_neutral):.3f}")
        print(f"duty_untrimmed_{side}_sigma_pct = {np.std(at_neutral):.3f}")
        print(f"duty_trimmed_{side}_mean_pct = {np.mean(trimmed):.3f}")
        print(f"duty_trimmed_{side}_sigma_pct = {np.std(trimmed):.3f}")
    quadratures = [result["final"]["quadrature_deg"] for result in results]
    print(f"quadrature_mean_deg = {np.mean(quadratures):.3f}")
    print(f"quadrature_sigma_deg = {np.std(quadratures):.3f}")
    print(f"duty_error_untrimmed_worst_seed = {SEEDS[worst['untrimmed']]}")
    print(f"duty_error_pct = {figures[worst['trimmed']]['trimmed']:.3f}")
    print(f"duty_error_worst_seed = {SEEDS[worst['trimmed']]}")
    print(f"quad_error_deg = {figures[worst['quadrature']]['quadrature']:.3f}")
    print(f"quad_error_worst_seed = {SEEDS[worst['quadrature']]}")
    for side in ("i", "q"):
        codes = [result["codes"][side] for result in results]
        print(f"code_{side}_min = {min(codes)}")
        print(f"code_{side}_max = {max(codes)}")
    record = {"corner": corner["name"], "folder": os.path.relpath(os.path.abspath(folder)),
              "worst_trimmed_seed": SEEDS[worst["trimmed"]], "seeds": [summary(result) for result in results]}
    if corner["name"] == "tt":
        seed = SEEDS[worst["trimmed"]]
        spent = cpu_seconds()
        case = temperature_case(corner, folder, seed, point)
        report_temperature(case)
        print(f"track_spice_cpu_s = {cpu_seconds() - spent:.1f}")
        record["temperature_case"] = case
    with open(os.path.join(folder, "iq.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def summary(result):
    return {
        "seed": result["seed"],
        "codes": result["codes"],
        "paths": result["paths"],
        "reasons": result["reasons"],
        "offset_codes": {side: result["comparators"][side]["code"] for side in ("i", "q")},
        "residue_v": {side: result["comparators"][side]["residue_v"] for side in ("i", "q")},
        "duty_by_code_pct": {side: [figures["duty_pct"] for figures in result["steps"]["by_code"][side]]
                             for side in ("i", "q")},
        "difference_by_code_v": {side: [figures["difference_v"] for figures in result["steps"]["by_code"][side]]
                                 for side in ("i", "q")},
        "drift_pct": result["drift_pct"],
        "band": result["start"]["band"],
        "vctrl_v": result["start"]["vctrl"],
        "probe_runs": result["start"]["runs"],
        "final": {"duty_i_pct": result["final"]["i"]["duty_pct"], "duty_q_pct": result["final"]["q"]["duty_pct"],
                  "quadrature_deg": result["final"]["quadrature_deg"],
                  "frequency_hz": 1.0 / result["final"]["i"]["period_s"]},
    }


def report_seed(result):
    seed = result["seed"]
    steps, final = result["steps"]["by_code"], result["final"]
    tag = f"seed{seed:02d}"
    for side in ("i", "q"):
        comparator = result["comparators"][side]
        if comparator["stand_in"]:
            print(f"{tag}_{side}: comparator offset from a stand-in without offset")
        print(f"{tag}_offset_code_{side} = {comparator['code']}")
        print(f"{tag}_residue_{side}_mv = {comparator['residue_v'] * 1e3:.3f}")
        print(f"{tag}_untrimmed_duty_{side}_pct = {steps[side][NEUTRAL]['duty_pct']:.3f}")
        print(f"{tag}_code_{side} = {result['codes'][side]}")
        print(f"{tag}_trimmed_duty_{side}_pct = {final[side]['duty_pct']:.3f}")
    print(f"{tag}_quadrature_deg = {final['quadrature_deg']:.3f}")
    print(f"{tag}_frequency_ghz = {1e-9 / final['i']['period_s']:.4f}")
    print(f"{tag}_band = {result['start']['band']}")
    print(f"{tag}_vctrl_v = {result['start']['vctrl']:.4f}")
    print(f"{tag}_probe_runs = {result['start']['runs']}")
    print(f"{tag}_drift_pct = {result['drift_pct']:.3f}")
    print(f"{tag}_comparator_cpu_s = {result['comparator_cpu_s']:.1f}")
    print(f"{tag}_spice_cpu_s = {result['spice_cpu_s']:.1f}")


def report_temperature(case):
    tag = f"track_seed{case['seed']:02d}"
    for end in ("cold", "hot"):
        print(f"{tag}_{end}_band = {case[end + '_band']}")
        print(f"{tag}_{end}_vctrl_v = {case[end + '_vctrl']:.4f}")
    for side, row in case["rows"].items():
        print(f"{tag}_cold_code_{side} = {row['cold_code']}")
        print(f"{tag}_cold_duty_{side}_pct = {row['cold_duty_pct']:.3f}")
        print(f"{tag}_hot_duty_cold_code_{side}_pct = {row['hot_duty_cold_code_pct']:.3f}")
        print(f"{tag}_tracked_codes_{side}: {' '.join(str(code) for code in row['tracked_codes'])}")
        print(f"{tag}_hot_duty_tracked_{side}_pct = {row['hot_duty_tracked_pct']:.3f}")


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        run(corner, folder)
    except (spice.SimulationError, RuleError, edge.ParameterError) as failure:
        print(f"iq bench failed: {failure}", file=sys.stderr)
        return 1
    finally:
        print(f"spice_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
