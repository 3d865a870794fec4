import os
import resource
import sys

import numpy as np

from benches import measure, mismatch, spice

STROBE_PERIOD = 16e-9       # duty_strobe, the reference divided by 4
FIRST_STROBE = 4e-9
DECIDE_AFTER = 0.35         # hi is read this part of a period after each rising strobe edge
EDGE = 20e-12
SOURCE_OHMS = 1e3
CODES = 16
NEUTRAL = 8
AVERAGE_LAG = 41.5e-9       # delay of duty_avg to a ramp, R1 (C1 + C2) + R2 C2, at rscale = cscale = 1
MAX_STEP = 100e-12
RETRY_STEP = 4e-12          # the whole-loop decks' step, for a run that stops at 100 ps
SEEDS = range(1, 17)

# The comparator's latches regenerate from a few microvolts. With the default tolerances ngspice
# takes steps of 10 ps and more through a regeneration and can lose the run for good; gear, a
# charge tolerance of 0.01 fC and trtol=1 keep the step near 1 ps there.
OPTIONS = ".options method=gear klu rshunt=1e9 chgtol=1e-17 trtol=1"


# DECK

def bits(code):
    """Trim pins o3..o0 of an offset-binary code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


def strobe_edges(count, period):
    return FIRST_STROBE + period * np.arange(count)


def wrappers(instance):
    """Subcircuits that put duty_det at a dotted instance path, and the top-level line."""
    names = instance.lower().split(".")
    if not all(name.startswith("x") and name.replace("_", "").isalnum() for name in names):
        raise ValueError(f"instance path {instance!r} is not a chain of X names")
    ports = "clk clkb strobe chop zero o3 o2 o1 o0 hi vdd vss"
    lines = []
    target = "duty_det"
    for depth in range(len(names) - 1, 0, -1):
        level = "path_" + "_".join(names[:depth])
        lines += [f".subckt {level} {ports}", f"{names[depth]} {ports} {target}", ".ends"]
        target = level
    top = f"{names[0]} clk clkb strobe chop zero o3 o2 o1 o0 hi vdd_det 0 {target}"
    return lines, top


def trim_lines(vdd, codes, period):
    """Each pin from a source behind SOURCE_OHMS; code k is applied half a period before strobe k."""
    lines = []
    changes = strobe_edges(len(codes), period) - period / 2
    for pin, bit in zip(("o3", "o2", "o1", "o0"), np.array([bits(code) for code in codes]).T):
        points = [f"0 {vdd * bit[0]:.4f}"]
        for when, before, after in zip(changes[1:], bit[:-1], bit[1:]):
            points.append(f"{when:.5e} {vdd * before:.4f} {when + EDGE:.5e} {vdd * after:.4f}")
        lines += [f"v{pin} {pin}_src 0 pwl({' '.join(points)})", f"r{pin} {pin}_src {pin} {SOURCE_OHMS:g}"]
    return lines


def deck(vdd, instance, codes, zero, level, period, difference=None, lag=AVERAGE_LAG):
    """duty_det at `instance` with its averages driven at `level`, strobed once per code.

    The clock inputs carry the averages' level and no clock: the comparator sees only the
    averages, and a 4 GHz clock would add 200 ns of settling for a ripple of under 0.1 mV.
    With `difference` (low, high) clk and clkb part as a ramp from low to high across the
    strobes. The source leads the ramp by the averages' delay `lag`, and the comparator's own
    input difference is read at each strobe.
    """
    count = len(codes)
    stop = strobe_edges(count, period)[-1] + (DECIDE_AFTER + 0.1) * period
    path = instance.lower()
    subckts, top = wrappers(instance)
    lines = [
        "comparator: duty_det decisions over the strobes",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("duty_det").rstrip(),
        *subckts,
        "",
        "* SUPPLIES",
        "* The detector has a supply of its own, so that its power can be read.",
        f"vdd vdd 0 {vdd}",
        f"vdet vdd_det 0 {vdd}",
        "",
        "* AVERAGES' LEVEL",
    ]
    if difference is None:
        lines += [f"vclk clk_src 0 {level:.5f}", f"vclkb clkb_src 0 {level:.5f}"]
    else:
        if count < 2:
            raise ValueError("a ramp needs at least two strobes")
        low, high = difference
        edges = strobe_edges(count, period)
        slope = (high - low) / (edges[-1] - edges[0])
        begin = edges[0] - period / 2
        points = [(0.0, low), (begin, low), (begin + EDGE, low + slope * (begin + EDGE - edges[0] + lag)),
                  (stop, low + slope * (stop - edges[0] + lag))]
        for name, sign in (("vclk clk_src", 1), ("vclkb clkb_src", -1)):
            lines.append(f"{name} 0 pwl({' '.join(f'{when:.5e} {level + sign * value / 2:.6f}' for when, value in points)})")
    lines += [
        f"rclk clk_src clk {SOURCE_OHMS:g}",
        f"rclkb clkb_src clkb {SOURCE_OHMS:g}",
        "",
        "* CONTROLS",
        f"vzero zero_src 0 {vdd if zero else 0}",
        f"rzero zero_src zero {SOURCE_OHMS:g}",
        "vchop chop_src 0 0",
        f"rchop chop_src chop {SOURCE_OHMS:g}",
        *trim_lines(vdd, codes, period),
        "",
        "* STROBE",
        "* A source behind 1 kOhm and two inverters, so the strobe has the edges of a logic output.",
        f"vst st_src 0 pulse(0 {vdd} {FIRST_STROBE - 2 * EDGE:.5e} {EDGE:.3e} {EDGE:.3e}"
        f" {period / 2 - EDGE:.5e} {period:.5e})",
        f"rst st_src st_in {SOURCE_OHMS:g}",
        "Nps1 st_mid st_in vdd vdd pmos_lvt l=20n nfin=1",
        "Nns1 st_mid st_in 0 0 nmos_lvt l=20n nfin=1",
        "Nps2 strobe st_mid vdd vdd pmos_lvt l=20n nfin=4",
        "Nns2 strobe st_mid 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* DETECTOR AND THE LOGIC INPUT IT DRIVES",
        top,
        "Nph hib hi vdd vdd pmos_lvt l=20n nfin=1",
        "Nnh hib hi 0 0 nmos_lvt l=20n nfin=1",
        "",
        # The held decision starts low: a latch left at its balance point by the operating point
        # resolves at a random time step of the transient.
        f".ic v({path}.xcmp.s)=0 v({path}.xcmp.sb)={vdd}",
        OPTIONS,
        ".control",
        "set num_threads=1",
        f"save v(strobe) v(hi) v({path}.avg_p) v({path}.avg_n) i(vdet)",
        f"tran 1p {stop:.5e} 0 {{max_step}}",
        "rusage all",
        f"wrdata result.txt v(strobe) v(hi) v({path}.avg_p) v({path}.avg_n) i(vdet)",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(attempts, seed, name, folder):
    """Run the first of the attempts (deck text, largest step) that finishes, with every device of
    the detector mismatched by the seed (None: nominal). Every attempt counts in the bench's time.
    """
    decks = [(text if seed is None else mismatch.expand(text, seed)[0]).replace("{max_step}", f"{step:.3e}")
             for text, step in attempts]
    spice.run_first(decks, name, folder)
    return read_result(os.path.join(folder, "result.txt"), ["strobe", "hi", "avg_p", "avg_n", "supply"])


def read_result(path, names):
    """Columns written by wrdata. ngspice may write a breakpoint's time twice; the later row is kept."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise spice.SimulationError(f"{path}: {garbled}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: not {len(names)} finite columns")
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    if np.any(np.diff(data[:, 0]) < 0):
        raise spice.SimulationError(f"{path}: time runs backwards")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


# MEASUREMENT

def sample(time, strobe, hi, difference, vdd, count, period):
    """Input difference at each rising strobe edge and the decision read DECIDE_AFTER periods later.

    A decision must sit within 20% of a rail, or the comparator did not decide.
    """
    edges = measure.crossings(time, strobe, vdd / 2, rising=True)
    if edges.size != count:
        raise ValueError(f"{edges.size} rising strobe edges, {count} expected")
    if time[-1] < edges[-1] + DECIDE_AFTER * period:
        raise ValueError("the record ends before the last decision is read")
    inputs = np.interp(edges, time, difference)
    levels = np.interp(edges + DECIDE_AFTER * period, time, hi) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        where = edges[np.argmax((levels > 0.2) & (levels < 0.8))]
        raise ValueError(f"hi is undecided after the strobe at {where:.4g} s")
    return inputs, (levels > 0.5).astype(int)


def trip(inputs, decisions):
    """Input difference where the decision turns from 0 to 1, halfway between the two strobes."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size != decisions.size or inputs.size < 2:
        raise ValueError("inputs and decisions must pair up, at least two of each")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the input difference does not rise from strobe to strobe")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    steps = np.flatnonzero(np.diff(decisions) != 0)
    if steps.size == 0:
        raise ValueError(f"the decision stays {decisions[0]} from {inputs[0]:.4g} to {inputs[-1]:.4g} V")
    if steps.size > 1 or decisions[0] != 0:
        raise ValueError(f"the decisions do not make one step from 0 to 1: {decisions.tolist()}")
    return float((inputs[steps[0]] + inputs[steps[0] + 1]) / 2)


def successive_approximation(table):
    """The offset trim's result from a table of decisions at every code, as the duty loop finds it.

    From the MSB, the bit under trial is set; hi = 1 clears it again.
    """
    table = list(table)
    if len(table) != CODES or any(value not in (0, 1) for value in table):
        raise ValueError(f"the table must hold {CODES} decisions of 0 or 1")
    code = 0
    for bit in (8, 4, 2, 1):
        if not table[code | bit]:
            code |= bit
    return code


# RUNS

def decisions(corner, seed, folder, instance="xdet", level=None):
    """Decision at trim codes 0 to 15 with both comparator inputs on the average of clk (zero = 1)."""
    vdd = corner["vdd"]
    level = vdd / 2 if level is None else level
    codes = list(range(CODES))
    text = deck(vdd, instance, codes, zero=True, level=level, period=STROBE_PERIOD)
    table = simulate([(text, MAX_STEP), (text, RETRY_STEP)], seed, "decisions", folder)
    _, result = sample(table["time"], table["strobe"], table["hi"], table["avg_p"] - table["avg_n"],
                       vdd, len(codes), STROBE_PERIOD)
    return [int(value) for value in result]


def offset(corner, seed, folder, code, instance="xdet", level=None, low=-0.5e-3, high=2.5e-3, step=0.25e-3,
           power=None):
    """Input-referred offset at a trim code: the difference avg_p - avg_n above which hi = 1.

    A ramp of the two averages from `low` to `high`, one strobe per `step`. A trip outside the
    span fails; the caller may widen it. The default span suits the code the offset trim ends
    on, whose offset lies between 0 and one code step. A list given as `power` gets the
    detector's mean supply power over the ramp, in W.
    """
    bits(code)
    vdd = corner["vdd"]
    level = vdd / 2 if level is None else level
    count = int(round((high - low) / step)) + 1
    if count < 2:
        raise ValueError("the span holds fewer than two strobes")
    lag = AVERAGE_LAG * corner["rscale"] * corner["cscale"]

    def ramp(shift):
        return deck(vdd, instance, [code] * count, zero=False, level=level, period=STROBE_PERIOD,
                    difference=(low + shift, high + shift), lag=lag)

    # A strobe that lands within microvolts of the trip regenerates for long enough to stop the
    # run, so the second attempt moves the ramp by half a step and the third takes 4 ps steps.
    table = simulate([(ramp(0.0), MAX_STEP), (ramp(step / 2), MAX_STEP), (ramp(0.0), RETRY_STEP)], seed,
                     f"offset_{code}", folder)
    inputs, result = sample(table["time"], table["strobe"], table["hi"], table["avg_p"] - table["avg_n"],
                            vdd, count, STROBE_PERIOD)
    if power is not None:
        power.append(mean_power(table["time"], table["supply"], vdd, strobe_edges(count, STROBE_PERIOD)))
    return trip(inputs, result)


def mean_power(time, current, vdd, edges):
    """Supply power averaged over whole strobe periods from the first edge to the last."""
    if edges.size < 2 or time[0] > edges[0] or time[-1] < edges[-1]:
        raise ValueError("the record does not span the strobes")
    inside = (time >= edges[0]) & (time <= edges[-1])
    charge = np.trapezoid(np.interp(np.r_[edges[0], time[inside], edges[-1]], time, current),
                          np.r_[edges[0], time[inside], edges[-1]])
    return float(-charge * vdd / (edges[-1] - edges[0]))


def settled_offset(corner, seed, folder, code, span=12e-3):
    """Offset at a code anywhere within span: a ramp of 1 mV steps, then one of 0.2 mV around its trip."""
    coarse = offset(corner, seed, folder, code, low=-span, high=span, step=1e-3)
    return offset(corner, seed, folder, code, low=coarse - 1.5e-3, high=coarse + 1.5e-3, step=0.2e-3)


# BLOCK BENCH

def main():
    """Every seed's count of codes reading hi = 1, trim code, residue and untrimmed offset; the trim's
    ends and power."""
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        untrimmed = []
        residues = []
        for seed in SEEDS:
            seed_folder = os.path.join(folder, f"seed{seed}")
            table = decisions(corner, seed, seed_folder)
            code = successive_approximation(table)
            residue = offset(corner, seed, seed_folder, code)
            neutral = settled_offset(corner, seed, seed_folder, NEUTRAL)
            untrimmed.append(neutral)
            residues.append(residue)
            print(f"seed{seed}_codes_high = {sum(table)}")
            print(f"seed{seed}_monotonic = {int(table == sorted(table))}")
            print(f"seed{seed}_code = {code}")
            print(f"seed{seed}_residue_mv = {residue * 1e3:.2f}")
            print(f"seed{seed}_offset_mv = {neutral * 1e3:.2f}")
        nominal = os.path.join(folder, "nominal")
        power = []
        ends = [settled_offset(corner, None, nominal, code, span=14e-3) for code in (0, 15)]
        offset(corner, None, nominal, NEUTRAL, low=-2e-3, high=2e-3, power=power)
    except (spice.SimulationError, ValueError) as failure:
        print(f"comparator bench failed: {failure}", file=sys.stderr)
        return 1
    untrimmed = np.array(untrimmed)
    residues = np.array(residues)
    print(f"offset_sigma_mv = {untrimmed.std() * 1e3:.2f}")
    print(f"offset_worst_mv = {np.max(np.abs(untrimmed)) * 1e3:.2f}")
    print(f"residue_worst_mv = {np.max(np.abs(residues)) * 1e3:.2f}")
    print(f"trim_code0_mv = {ends[0] * 1e3:.2f}")
    print(f"trim_code15_mv = {ends[1] * 1e3:.2f}")
    print(f"trim_step_mv = {(ends[0] - ends[1]) / 15 * 1e3:.3f}")
    print(f"power_uw = {power[0] * 1e6:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
