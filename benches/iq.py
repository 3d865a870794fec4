import contextlib
import json
import os
import re
import resource
import sys

import numpy as np

from benches import blocks, comparator, measure, mismatch, spice
from model import edge

N = 16
F_TARGET = N * blocks.F_REF
SEEDS = tuple(range(1, 17))
BITS = 4
CODES = tuple(range(1 << BITS))
NEUTRAL = 8
SIDES = ("i", "q")
NEUTRAL_CODES = {side: NEUTRAL for side in SIDES}

# RUN PLAN
# The step is the ring decks' largest: 1.5 ps moves duty by 0.01% and quadrature by 0.05 deg,
# 4 ps moves them five times as much.
MAX_STEP = 3e-12
KICK_CHARGE = 0.7e-15           # C into stage 1, as the ring decks' step of vdd through 1 fF
KICK_EDGE = 10e-12

# START
# Mismatch moves the ring by tens of percent at one band and vctrl, so every seed gets its own
# band and vctrl of 4.0 GHz from short runs of the ring.
PROBE = 1.4e-9                  # two whole cycles after the first two at 3 GHz, the start slower at ss
PROBE_ON = 0.8e-9
PROBE_ON_CYCLES = 2.4           # cycles read in a run carried on, after the ones left out
PROBE_ON_SHARE = 0.85
FREQUENCY_TOLERANCE = 0.01      # of F_TARGET; duty and quadrature move with it by a share of it
PROBE_TRIES = 10
BAND_MOVES = 4

# CODE RUNS
# The trim acts on the converters' self-bias through 500 kOhm. A code change settles to 0.03% of
# duty within 6 cycles at tt, but 7 cycles left 0.103% at ss and 5 left 0.153% at ff, so every
# corner waits 10, as the trim bench does. Every run checks that the two cycles before the
# measured ones read as they do. Single cycles read 0.03% apart on the 3 ps step, so four are
# averaged.
SETTLE_CYCLES = 10
MEASURE_CYCLES = 4
SETTLED_LIMIT_PCT = 0.1         # the two cycles before the measured ones against the measured ones
MIN_SETTLE_CYCLES = 3
# Some seeds' duty still swings by about 0.1% from cycle to cycle after 10 cycles (seed 9 at ff: 0.104%
# after a code change), so a run whose duty still moves carries on at the same codes, at most twice.
SETTLE_EXTENSIONS = 2
MAX_CODE_RUNS = 2 * len(CODES)

# COMPARATOR
# The offset left after the trim lies within one code step, the comparator's default ramp; one
# outside it is found on a wider ramp first.
WIDE_SPAN = 12e-3
WIDE_STEP = 1e-3
FINE_STEP = 0.2e-3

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
STATE_KEEP = ("xvco.", "xprescaler.", "clk_", "div_clk", "half", "xdeti.", "xdetq.", "hi_", "hib_")
STATE_SKIP = ("xvco.xring.xtune.", "xvco.xring.xrep.", "xvco.xring.vfine", "xvco.xring.vbp")
MIN_STATE_NODES = 50

VECTORS = ("clk_i", "clk_ib", "clk_q", "clk_qb")
AVERAGE_NODES = ("a1", "a", "b1", "b")      # duty_avg's RC nodes
SOURCE_NODES = ("vdd", "en", "vctls", "b3", "b2", "b1", "b0", "ti3", "ti2", "ti1", "ti0", "tq3", "tq2", "tq1", "tq0",
                "det_strobe", "det_chop", "det_zero", "oi3", "oi2", "oi1", "oi0", "oq3", "oq2", "oq1", "oq0")


class RuleError(ValueError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bits(code):
    return [(code >> k) & 1 for k in reversed(range(BITS))]


# DECK

def trim_sources(codes, vdd):
    """Trim bits of I and Q from the logic's flip-flops, static and driven straight as the band
    bits are; codes maps "i" and "q" to a code."""
    lines = []
    for side in SIDES:
        for index, bit in enumerate(bits(codes[side])):
            name = f"t{side}{BITS - 1 - index}"
            lines.append(f"v{name} {name} 0 {vdd * bit}")
    return lines


def detector_lines(vdd, offset_codes):
    """Both duty detectors on their outputs, as load. The strobe is held low, so the comparators
    stay in precharge; their decisions come from the comparator runs, at the same instance paths
    and so with the same mismatch. Their offset trims sit at the codes those runs found."""
    lines = ["vdet_strobe det_strobe 0 0", "vdet_chop det_chop 0 0", "vdet_zero det_zero 0 0"]
    for side in SIDES:
        trims = [f"o{side}{BITS - 1 - index}" for index in range(BITS)]
        lines += [f"v{name} {name} 0 {vdd * bit}" for name, bit in zip(trims, bits(offset_codes[side]))]
        lines += [
            f"xdet{side} clk_{side} clk_{side}b det_strobe det_chop det_zero {' '.join(trims)} hi_{side} vdd 0 duty_det",
            # the logic's input on the decision
            f"nphi_{side} hib_{side} hi_{side} vdd vdd pmos_lvt l=20n nfin=1",
            f"nnhi_{side} hib_{side} hi_{side} 0 0 nmos_lvt l=20n nfin=1",
        ]
    return lines


def average_nodes_present():
    """duty_avg must still have the RC nodes that a start sets, or ngspice ignores the setting."""
    path = os.path.join("circuits", "duty_avg.sp")
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing {path}")
    with open(path) as handle:
        words = set(re.findall(r"[\w.]+", handle.read().lower()))
    missing = [node for node in AVERAGE_NODES if node not in words]
    if missing:
        raise spice.SimulationError(f"duty_avg has no nodes {', '.join(missing)}")


def deck(corner, band, vctrl, codes, stop, name, state=None, guess=None, kick=True,
         operating_point=False, rshunt="1e9", offset_codes=None):
    """Ring from bias_gen, both converters with their buffers, the divider's and the dummy
    prescaler, the duty detectors and the output loads, vctrl forced behind 100 Ohm."""
    vdd = corner["vdd"]
    lines = [
        "iq: ring, converters, buffers, prescalers and duty detectors",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("ring").rstrip(),
        spice.circuit_include("vco").rstrip(),
        spice.circuit_include("duty_det").rstrip(),
    ]
    lines += ["", *blocks.supply_and_bias(vdd), "",
              "* CONTROL",
              f"vctl vctls 0 {vctrl:.5f}",
              "rctl vctls vctrl 100",
              "cpad vctrl 0 5f"]
    lines += [f"v{bit} {bit} 0 {level}" for bit, level in blocks.band_levels(band, vdd).items()]
    lines += ["", "* TRIM CODES", *trim_sources(codes, vdd)]
    lines += [
        "",
        "* OSCILLATOR AND OUTPUTS",
        "xvco vctrl v_tune nbias vswing b3 b2 b1 b0 vdd ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 clk_i clk_ib clk_q clk_qb",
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
        *detector_lines(vdd, offset_codes or NEUTRAL_CODES),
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
    if not state:
        # the comparators' held decisions start low, as in the comparator runs
        lines += [f".ic v(xdet{side}.xcmp.s)=0 v(xdet{side}.xcmp.sb)={vdd}" for side in SIDES]
        # The averages start at their settled level. From the operating point's rails they would
        # draw 5 uA from the clock buffers for tens of ns, which moves the duty by 0.3%.
        lines += [f".ic {' '.join(f'v(xdet{side}.xavg.{node})={vdd / 2:.4f}' for node in AVERAGE_NODES)}"
                  for side in SIDES]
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


def code_figures(table, level):
    """Duty and detector difference of I and Q over the last MEASURE_CYCLES whole cycles of a code
    run, how far the two cycles before them read from them, and the quadrature over I's cycles."""
    figures = {}
    margin = 1e-12
    for side in SIDES:
        clock, complement = table[f"clk_{side}"], table[f"clk_{side}b"]
        rising, _ = _edges(table["time"], clock, level, f"clk_{side}")
        if rising.size < MEASURE_CYCLES + 3:
            raise ValueError(f"clk_{side}: {rising.size} rising edges, {MEASURE_CYCLES + 3} are needed")
        opens = rising[-MEASURE_CYCLES - 1]
        measured = duty(table["time"], clock, complement, level, opens - margin, rising[-1] + margin,
                        f"clk_{side}")
        before = duty(table["time"], clock, complement, level, rising[-MEASURE_CYCLES - 3] - margin,
                      opens + margin, f"clk_{side}")
        figures[side] = {**measured, "moved_pct": measured["duty_pct"] - before["duty_pct"]}
        if side == "i":
            window = (opens - margin, rising[-1] + margin)
    figures["quadrature_deg"] = quadrature(table["time"], table["clk_i"], table["clk_q"], level, *window)
    return figures


# DUTY LOOP RULE

def _difference(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RuleError(f"detector difference {value!r} is not a number") from None
    if not np.isfinite(value):
        raise RuleError("detector difference is not finite")
    return value


class OffsetTrim:
    """The comparator's offset trim: successive approximation from the MSB, with both inputs on one
    average. The bit under trial is set; hi = 1 clears it again."""

    def __init__(self):
        self.code = 0
        self.bit = BITS - 1
        self.decisions = {}

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        return self.code | (1 << self.bit)

    def feed(self, hi):
        if self.done:
            raise RuleError("the offset trim has ended")
        if hi not in (0, 1):
            raise RuleError(f"an offset decision {hi!r} is neither 0 nor 1")
        self.decisions[self.trial] = int(hi)
        if not hi:
            self.code = self.trial
        self.bit -= 1
        return self.code


def offset_code(decisions):
    """The offset trim's code on a table of the comparator's hi at every trial code."""
    if decisions is None or len(decisions) != len(CODES):
        raise RuleError(f"offset decisions need one value for each of the {len(CODES)} codes")
    trim = OffsetTrim()
    while not trim.done:
        trim.feed(decisions[trim.trial])
    return trim.code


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


class FirstTrim:
    """The first trim of one output from code 8, a code at a time. Each code's settled detector
    difference gives the same chopped pair at every strobe, so one reading stands for them."""

    def __init__(self, residue, start=NEUTRAL):
        self.residue = float(residue)
        self.code = start
        self.path = [start]
        self.direction = 0
        self.reason = None

    @property
    def done(self):
        return self.reason is not None

    def feed(self, difference):
        """The detector difference at the present code; returns the code to run next."""
        if self.done:
            raise RuleError("the first trim has ended")
        reading = pair(_difference(difference), self.residue)
        step = -reading
        if reading == 0:
            self.reason = "disagreeing pair"
        elif self.direction and step != self.direction:
            self.reason = "reversal"
        elif not CODES[0] <= self.code + step <= CODES[-1]:
            self.reason = "held at an end"
        else:
            self.code += step
            self.direction = step
            self.path.append(self.code)
        return self.code


class Tracking:
    """Tracking of one output from a start code, a code at a time. A settled code gives TRACK
    agreeing pairs one way or none, so it either steps or holds; a step back to a code already
    visited means the code alternates between the two."""

    def __init__(self, residue, start):
        if start not in CODES:
            raise RuleError(f"start code {start!r} is not a code")
        self.residue = float(residue)
        self.code = start
        self.path = [start]
        self.reason = None
        self.codes = [start]

    @property
    def done(self):
        return self.reason is not None

    def feed(self, difference):
        if self.done:
            raise RuleError("tracking has settled")
        reading = pair(_difference(difference), self.residue)
        following = self.code - reading
        if reading == 0:
            self.reason = "disagreeing pair"
        elif not CODES[0] <= following <= CODES[-1]:
            self.reason = "held at an end"
        elif following in self.path:
            self.reason = "alternates"
            self.codes = sorted([self.code, following])
        else:
            self.code = following
            self.path.append(following)
            self.codes = [following]
        return self.code


# COMPARATOR

def comparator_deck(corner, side, codes, zero, difference=None):
    vdd = corner["vdd"]
    lag = comparator.AVERAGE_LAG * corner["rscale"] * corner["cscale"]
    return comparator.deck(vdd, f"xdet{side}", codes, zero=zero, level=vdd / 2, period=comparator.STROBE_PERIOD,
                           difference=difference, lag=lag)


def comparator_trial(corner, seed, folder, side, code):
    """The comparator's decision at one trial code, with both inputs on one average."""
    text = comparator_deck(corner, side, [code], zero=True)
    table = comparator.simulate([(text, comparator.MAX_STEP), (text, comparator.RETRY_STEP)], seed,
                                f"trial_{code}", folder)
    _, decisions = comparator.sample(table["time"], table["strobe"], table["hi"], table["avg_p"] - table["avg_n"],
                                     corner["vdd"], 1, comparator.STROBE_PERIOD)
    return int(decisions[0])


def comparator_trim(corner, folder, seed, side, tag=""):
    """The offset trim of one detector's comparator, and the input offset left at its code (V),
    from the comparator's own runs of duty_det at the iq deck's instance path, so with the same
    mismatch. Each trial code gets a run of one strobe, as the logic holds a trial for its
    decision. The offset is read on the comparator's ramp that covers one code step and, where it
    lies outside, on a wider one."""
    where = os.path.join(folder, f"seed{seed:02d}{tag}_comparator_{side}")
    instance = f"xdet{side}"
    trim = OffsetTrim()
    try:
        while not trim.done:
            trim.feed(comparator_trial(corner, seed, where, side, trim.trial))
        try:
            residue = comparator.offset(corner, seed, where, trim.code, instance)
        except ValueError:
            coarse = comparator.offset(corner, seed, where, trim.code, instance, low=-WIDE_SPAN, high=WIDE_SPAN,
                                       step=WIDE_STEP)
            residue = comparator.offset(corner, seed, where, trim.code, instance, low=coarse - 1.5 * WIDE_STEP,
                                        high=coarse + 1.5 * WIDE_STEP, step=FINE_STEP)
    except ValueError as error:
        raise spice.SimulationError(f"seed {seed}{tag} comparator {side}: {error}") from None
    return {"decisions": trim.decisions, "code": trim.code, "residue_v": residue}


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


def first_guess(corner, folder, point):
    """Operating point of the deck without mismatch at the corner's band and vctrl, as .nodeset
    lines. From it every seed's operating point takes tens of iterations, not over a thousand.
    It is solved with the tenfold rshunt, with which it converges at ff as well; a guess needs no
    more."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    guesses = point.setdefault("guesses", {})
    if header not in guesses:
        name = f"nominal{len(guesses)}"
        guesses[header] = None
        # As on the ring decks, an operating point that fails is often found 1 mV away, which a
        # guess does not mind. Without any, the seeds' starts take longer or fall back on the
        # latches' state.
        for nudge in blocks.RING_NUDGES:
            text = deck(corner, point["band"], point["vctrl"] + nudge, NEUTRAL_CODES, 0.0, name, kick=False,
                        operating_point=True, rshunt=STATE_RSHUNT)
            try:
                spice.run(text, name, folder)
            except spice.SimulationError:
                continue
            guesses[header] = carried_state(os.path.join(folder, f"{name}.ic"),
                                            os.path.join(folder, f"{name}_nodeset.inc"), card=".nodeset")
            break
        else:
            print(f"{name}: no operating point without mismatch, the seeds start without a first guess")
    return guesses[header]


def segment(corner, folder, seed, band, vctrl, codes, stop, name, state=None, guess=None, offsets=None):
    """One mismatched run, carried on from state or started with the kick; returns its waves, the
    node voltages at its end and the count of mismatched devices.

    A start's operating point is tried with guess, then without it, then from the latches' state."""
    def run(state, guess, kick, operating_point=False, tag="", rshunt="1e9"):
        text = deck(corner, band, vctrl, codes, stop, name + tag, state, guess, kick, operating_point,
                    rshunt, offsets)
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


def probe(corner, folder, seed, point, band, vctrl, codes, name, before=None, stop=PROBE, offsets=None,
          skipped=2):
    """Frequency of clk_i after `skipped` rising edges, from a fresh start of the ring or, with the
    end of an earlier run as before, from its ring, latches, prescalers and detectors with the bias
    solved again."""
    if before:
        state = carried_on(before, f"{name}_latches", latch_node)
        guess = carried_state(before, os.path.join(folder, f"{name}_bias.inc"),
                              lambda node: not latch_node(node) and node not in SOURCE_NODES, ".nodeset")
    else:
        state, guess = None, first_guess(corner, folder, point)
    table, end, devices = segment(corner, folder, seed, band, vctrl, codes, stop, name, state, guess, offsets)
    level = corner["vdd"] / 2
    try:
        rising = measure.crossings(table["time"], table["clk_i"], level)
        if rising.size < skipped + 2:
            raise ValueError(f"clk_i: {rising.size} rising edges in the run")
        figures = duty(table["time"], table["clk_i"], table["clk_ib"], level, rising[skipped], stop, "clk_i")
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return 1.0 / figures["period_s"], end, devices


def start_up(corner, folder, seed, point, codes, offsets, tag=""):
    """Band and vctrl of 4.0 GHz for this seed.

    A reading of the ring at the corner's band with vctrl at v_mid scales the parameter set's band
    table, and the band nearest 4.0 GHz at v_mid on the scaled table is the search's. In that band
    vctrl moves on the band's curve scaled to the last reading, then on the line through the last
    two readings, until the ring runs within FREQUENCY_TOLERANCE of 4.0 GHz; a band whose vctrl
    would leave the control window gives way to its neighbour. The ring is carried on from run to
    run with its bias solved again, so the replica's lag stays out of the readings."""
    params = point["params"]
    v_mid = params.vc_hold_levels["v_mid"]
    name = f"seed{seed:02d}{tag}_probe"
    last = {"runs": 0, "end": None}

    def reading(band, vctrl):
        if last["runs"] == PROBE_TRIES:
            raise spice.SimulationError(f"seed {seed}{tag}: no band and vctrl within {FREQUENCY_TOLERANCE:.1%} "
                                        f"of 4.0 GHz in {PROBE_TRIES} runs")
        # A fresh start leaves out the kick's own crossing and a first cycle 2% fast. A run carried
        # on into another band leaves out two cycles and may run 15% slower than the table's share
        # predicts; one with vctrl moved leaves out one cycle and runs within 5% of it.
        stop, skipped = PROBE, 2
        if last["end"]:
            same = band == last["band"]
            skipped = 1 if same else 2
            predicted = (last["frequency"] * float(params.band_frequency(band, vctrl))
                         / float(params.band_frequency(last["band"], last["vctrl"])))
            stop = max(PROBE_ON, (skipped + PROBE_ON_CYCLES) / ((0.95 if same else PROBE_ON_SHARE) * predicted))
        frequency, end, devices = probe(corner, folder, seed, point, band, vctrl, codes,
                                        f"{name}{last['runs']}", last["end"], stop, offsets, skipped)
        last.update(band=band, vctrl=vctrl, frequency=frequency, end=end, devices=devices, stop=stop,
                    runs=last["runs"] + 1)
        return frequency

    # SEARCH AT V_MID
    at_mid = reading(point["band"], v_mid)
    band = nearest_band(params, at_mid / float(params.band_frequency(point["band"], v_mid)))

    # LOCK
    low, high = blocks.WINDOW_EDGE, corner["vdd"] - blocks.WINDOW_EDGE
    points = [(v_mid, at_mid)] if band == point["band"] else []
    scale = at_mid / float(params.band_frequency(point["band"], v_mid))
    moves = 0
    while not points or abs(points[-1][1] / F_TARGET - 1) >= FREQUENCY_TOLERANCE:
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2:]
            vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        else:
            vctrl = params.locked_vctrl(band, N, scale=scale)
            if vctrl is None:
                vctrl = low if scale * float(params.band_frequency(band, low)) > F_TARGET else high
        if not low <= vctrl <= high:
            if not points:
                # The band's own share differs from the last one's, so it is read at the window's
                # end first.
                vctrl = min(max(vctrl, low), high)
            else:
                following = band + (1 if vctrl > high else -1)
                if moves == BAND_MOVES or not 0 <= following < edge.BAND_COUNT:
                    readings = ", ".join(f"{f / 1e9:.3f} GHz at {v:.3f} V" for v, f in points)
                    raise spice.SimulationError(f"seed {seed}{tag}: band {band} needs vctrl beyond the control "
                                                f"window for 4.0 GHz ({readings})")
                band, points, moves = following, [], moves + 1
                continue
        frequency = reading(band, vctrl)
        points.append((vctrl, frequency))
        scale = frequency / float(params.band_frequency(band, vctrl))
    if (last["band"], last["vctrl"]) != (band, points[-1][0]):
        reading(band, points[-1][0])
    return {"band": band, "vctrl": last["vctrl"], "frequency": last["frequency"], "runs": last["runs"],
            "offsets": offsets,
            "held_s": last["stop"], "state": carried_on(last["end"], f"{name}{last['runs'] - 1}_end"),
            "devices": last["devices"]}


def code_run(corner, folder, seed, start, codes, state, settle_cycles, name):
    """The ring carried on at codes for settle_cycles and MEASURE_CYCLES more, and its figures; a run
    whose duty still moves goes on at the same codes for SETTLE_CYCLES more, at most
    SETTLE_EXTENSIONS times."""
    waited = 0
    for extension in range(SETTLE_EXTENSIONS + 1):
        part = name if extension == 0 else f"{name}_on{extension}"
        stop = (settle_cycles + MEASURE_CYCLES + 1) / start["frequency"]
        table, end, _ = segment(corner, folder, seed, start["band"], start["vctrl"], codes, stop, part, state,
                                offsets=start["offsets"])
        try:
            figures = code_figures(table, corner["vdd"] / 2)
        except ValueError as error:
            raise spice.SimulationError(f"{part}: {error}") from None
        waited += settle_cycles if extension == 0 else settle_cycles + MEASURE_CYCLES + 1
        state = carried_on(end, f"{part}_end")
        moved = max((figures[side]["moved_pct"] for side in SIDES), key=abs)
        if abs(moved) <= SETTLED_LIMIT_PCT:
            return {"codes": dict(codes), **figures, "state": state, "extensions": extension}
        settle_cycles = SETTLE_CYCLES
    raise spice.SimulationError(f"{name}: duty still moves {moved:+.3f}% over the two cycles before the "
                                f"measured ones, {waited} cycles after the codes changed")


def walk(corner, folder, seed, start, rules, tag=""):
    """Code runs, carried on one from the other, as the rules of I and Q ask for codes, until both
    have ended. Every run measures both outputs after the codes have settled."""
    codes = {side: rules[side].code for side in SIDES}
    state = start["state"]
    # the start ran at these codes already
    settle = max(SETTLE_CYCLES - int(start["held_s"] * start["frequency"]), MIN_SETTLE_CYCLES)
    runs = []
    for index in range(MAX_CODE_RUNS):
        run = code_run(corner, folder, seed, start, codes, state, settle, f"seed{seed:02d}{tag}_codes{index}")
        runs.append(run)
        state = run["state"]
        for side in SIDES:
            if not rules[side].done:
                codes[side] = rules[side].feed(run[side]["difference_v"])
        if all(rules[side].done for side in SIDES):
            return runs
        settle = SETTLE_CYCLES
    raise spice.SimulationError(f"seed {seed}{tag}: the duty loop has not ended after {MAX_CODE_RUNS} code runs")


def trim_seed(corner, folder, seed, point, tag=""):
    """Comparator offsets, band and vctrl of 4.0 GHz, then the first trim of I and Q from code 8 in
    code runs; the last run, at the codes where both ended, gives duty and quadrature."""
    spent = cpu_seconds()
    comparators = {side: comparator_trim(corner, folder, seed, side, tag) for side in SIDES}
    comparator_cpu = cpu_seconds() - spent
    offsets = {side: comparators[side]["code"] for side in SIDES}
    start = start_up(corner, folder, seed, point, NEUTRAL_CODES, offsets, tag)
    rules = {side: FirstTrim(comparators[side]["residue_v"]) for side in SIDES}
    runs = walk(corner, folder, seed, start, rules, tag)
    return {"seed": seed, "comparators": comparators, "start": start, "runs": runs,
            "codes": {side: rules[side].code for side in SIDES},
            "paths": {side: rules[side].path for side in SIDES},
            "reasons": {side: rules[side].reason for side in SIDES},
            "untrimmed": runs[0], "final": runs[-1],
            "comparator_cpu_s": comparator_cpu, "spice_cpu_s": cpu_seconds() - spent}


def error_pct(value):
    return abs(value - 50.0)


def seed_figures(result):
    untrimmed, final = result["untrimmed"], result["final"]
    return {
        "untrimmed": max(error_pct(untrimmed[side]["duty_pct"]) for side in SIDES),
        "trimmed": max(error_pct(final[side]["duty_pct"]) for side in SIDES),
        "quadrature": abs(final["quadrature_deg"]),
    }


def worst_seeds(figures):
    """Index of the worst seed for each figure."""
    return {key: max(range(len(figures)), key=lambda index: figures[index][key]) for key in figures[0]}


def measured_codes(runs, side):
    """Duty and detector difference of one output at every code that a run measured, the last
    reading of a code kept."""
    return {run["codes"][side]: {key: run[side][key] for key in ("duty_pct", "difference_v")} for run in runs}


# TEMPERATURE CASE

@contextlib.contextmanager
def temperature(folder, temp):
    """Every deck built inside, the comparators' too, at temp: the corner's header is copied with
    its temperature set again at the end, which ngspice takes over the first."""
    original = os.environ.get("SIGNOFF_HEADER", "")
    if not os.path.isfile(original):
        raise spice.SimulationError("SIGNOFF_HEADER does not name a file")
    path = os.path.abspath(os.path.join(folder, f"header_t{temp:g}.spice"))
    with open(original) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.rstrip("\n") + f"\n.temp {temp:g}\n")
    os.environ["SIGNOFF_HEADER"] = path
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = original


def temperature_case(corner, folder, seed, point):
    """The seed trimmed at COLD, then carried to HOT at the cold codes and tracked from there."""
    with temperature(folder, COLD):
        cold = trim_seed(corner, folder, seed, point, "_cold")
    with temperature(folder, HOT):
        comparators = {side: comparator_trim(corner, folder, seed, side, "_hot") for side in SIDES}
        offsets = {side: comparators[side]["code"] for side in SIDES}
        start = start_up(corner, folder, seed, point, cold["codes"], offsets, "_hot")
        rules = {side: Tracking(comparators[side]["residue_v"], cold["codes"][side]) for side in SIDES}
        runs = walk(corner, folder, seed, start, rules, "_hot")
    rows = {}
    for side in SIDES:
        hot = measured_codes(runs, side)
        cold_code = cold["codes"][side]
        rows[side] = {"cold_code": cold_code,
                      "cold_duty_pct": cold["final"][side]["duty_pct"],
                      "hot_duty_cold_code_pct": runs[0][side]["duty_pct"],
                      "tracked_codes": rules[side].codes,
                      "reason": rules[side].reason,
                      "hot_duty_tracked_pct": max((hot[code]["duty_pct"] for code in rules[side].codes),
                                                  key=error_pct)}
    return {"seed": seed, "cold_band": cold["start"]["band"], "cold_vctrl": cold["start"]["vctrl"],
            "hot_band": start["band"], "hot_vctrl": start["vctrl"], "rows": rows}


# REPORT

def run(corner, folder):
    average_nodes_present()
    point = ring_point(corner)
    print(f"corner_band = {point['band']}")
    print(f"corner_vctrl_v = {point['vctrl']:.4f}")
    print("mismatch: delvtrand on every transistor of the IP's cells, 15 mV over the square root of its fins, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}")
    results, failures = [], []
    for seed in SEEDS:
        # a seed that fails is reported and the others still run, so that one run shows them all
        try:
            result = trim_seed(corner, folder, seed, point)
        except (spice.SimulationError, RuleError) as failure:
            print(f"seed{seed:02d} failed: {failure}")
            failures.append(seed)
            continue
        results.append(result)
        report_seed(result)
    if failures:
        with open(os.path.join(folder, "iq.json"), "w") as handle:
            json.dump({"corner": corner["name"], "failed_seeds": failures,
                       "seeds": [summary(result) for result in results]}, handle, indent=1)
        raise spice.SimulationError(f"seeds {', '.join(str(seed) for seed in failures)} failed")
    figures = [seed_figures(result) for result in results]
    worst = worst_seeds(figures)
    untrimmed = [figure["untrimmed"] for figure in figures]
    print(f"duty_error_untrimmed_pct = {max(untrimmed):.3f}")
    print(f"duty_error_untrimmed_mean_pct = {np.mean(untrimmed):.3f}")
    print(f"duty_error_untrimmed_worst_seed = {SEEDS[worst['untrimmed']]}")
    print(f"duty_error_pct = {figures[worst['trimmed']]['trimmed']:.3f}")
    print(f"duty_error_worst_seed = {SEEDS[worst['trimmed']]}")
    print(f"quad_error_deg = {figures[worst['quadrature']]['quadrature']:.3f}")
    print(f"quad_error_worst_seed = {SEEDS[worst['quadrature']]}")
    for side in SIDES:
        at_neutral = [result["untrimmed"][side]["duty_pct"] for result in results]
        trimmed = [result["final"][side]["duty_pct"] for result in results]
        codes = [result["codes"][side] for result in results]
        print(f"duty_untrimmed_{side}_mean_pct = {np.mean(at_neutral):.3f}")
        print(f"duty_untrimmed_{side}_sigma_pct = {np.std(at_neutral):.3f}")
        print(f"duty_trimmed_{side}_mean_pct = {np.mean(trimmed):.3f}")
        print(f"duty_trimmed_{side}_sigma_pct = {np.std(trimmed):.3f}")
        print(f"code_{side}_min = {min(codes)}")
        print(f"code_{side}_max = {max(codes)}")
    quadratures = [result["final"]["quadrature_deg"] for result in results]
    print(f"quadrature_mean_deg = {np.mean(quadratures):.3f}")
    print(f"quadrature_sigma_deg = {np.std(quadratures):.3f}")
    print(f"seeds_spice_cpu_s = {sum(result['spice_cpu_s'] for result in results):.1f}")
    record = {"corner": corner["name"], "folder": os.path.relpath(os.path.abspath(folder)),
              "worst_trimmed_seed": SEEDS[worst["trimmed"]], "seeds": [summary(result) for result in results]}
    if corner["name"] == "tt":
        spent = cpu_seconds()
        case = temperature_case(corner, folder, SEEDS[worst["trimmed"]], point)
        report_temperature(case)
        print(f"track_spice_cpu_s = {cpu_seconds() - spent:.1f}")
        record["temperature_case"] = case
    with open(os.path.join(folder, "iq.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def summary(result):
    return {
        "seed": result["seed"],
        "band": result["start"]["band"],
        "vctrl_v": result["start"]["vctrl"],
        "codes": result["codes"],
        "paths": result["paths"],
        "reasons": result["reasons"],
        "offset_codes": {side: result["comparators"][side]["code"] for side in SIDES},
        "residue_v": {side: result["comparators"][side]["residue_v"] for side in SIDES},
        "untrimmed_pct": {side: result["untrimmed"][side]["duty_pct"] for side in SIDES},
        "measured": {side: {str(code): figures for code, figures in measured_codes(result["runs"], side).items()}
                     for side in SIDES},
        "final": {"duty_i_pct": result["final"]["i"]["duty_pct"], "duty_q_pct": result["final"]["q"]["duty_pct"],
                  "quadrature_deg": result["final"]["quadrature_deg"],
                  "frequency_hz": 1.0 / result["final"]["i"]["period_s"]},
        "final_run": len(result["runs"]) - 1,
    }


def report_seed(result):
    tag = f"seed{result['seed']:02d}"
    for side in SIDES:
        comparator = result["comparators"][side]
        trials = " ".join(f"{trial}:{hi}" for trial, hi in comparator["decisions"].items())
        print(f"{tag}_offset_trials_{side}: {trials}")
        print(f"{tag}_offset_code_{side} = {comparator['code']}")
        print(f"{tag}_residue_{side}_mv = {comparator['residue_v'] * 1e3:.3f}")
        print(f"{tag}_untrimmed_duty_{side}_pct = {result['untrimmed'][side]['duty_pct']:.3f}")
        print(f"{tag}_code_{side} = {result['codes'][side]}")
        print(f"{tag}_path_{side}: {' '.join(str(code) for code in result['paths'][side])}, "
              f"{result['reasons'][side]}")
        print(f"{tag}_trimmed_duty_{side}_pct = {result['final'][side]['duty_pct']:.3f}")
    print(f"{tag}_quadrature_deg = {result['final']['quadrature_deg']:.3f}")
    print(f"{tag}_frequency_ghz = {1e-9 / result['final']['i']['period_s']:.4f}")
    print(f"{tag}_band = {result['start']['band']}")
    print(f"{tag}_vctrl_v = {result['start']['vctrl']:.4f}")
    print(f"{tag}_probe_runs = {result['start']['runs']}")
    print(f"{tag}_code_runs = {len(result['runs'])}")
    print(f"{tag}_settle_extensions = {sum(run.get('extensions', 0) for run in result['runs'])}")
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
        print(f"{tag}_tracked_codes_{side}: {' '.join(str(code) for code in row['tracked_codes'])}, {row['reason']}")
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
