import os
import resource
import sys

import numpy as np

from benches import blocks, comparator, mismatch, spice

T_REF = 4e-9
FIRST_STROBE = 4e-9
DECIDE_AFTER = 0.35         # of a period after each rising strobe edge
EDGE = 20e-12
WINDOW_EDGE = 0.22          # V from either rail: the control window's ends
SPAN = 12e-3                # V each side of a level; a trip beyond it fails the row anyway
STEP = 3e-3                 # V of vctrl a strobe while crossing a level
SLEW_STROBES = 3            # strobes spent moving from one level to the other
FILTER_OHMS = 3.3e3         # the loop filter's R and C2, the impedance vctrl sees
FILTER_C2 = 3.6e-12
MAX_STEP = 100e-12
RETRY_STEP = 4e-12
SEEDS = range(1, 17)
VECTORS = ["strobe", "vctrl", "v_lo", "v_hi", "vc_low", "vc_high"]

# Crossings in the order the ramp makes them: the comparator, its level, the ramp's direction
# and the decision once vctrl has passed the level.
CROSSINGS = (
    ("low_up", "vc_low", "v_lo", +1, 0),
    ("low_down", "vc_low", "v_lo", -1, 1),
    ("high_up", "vc_high", "v_hi", +1, 1),
    ("high_down", "vc_high", "v_hi", -1, 0),
)


# RAMP

def ramp_plan(low, high, shift=0.0):
    """vctrl targets, one a strobe, and the crossing each strobe belongs to ('' while slewing).

    Each crossing is centred `shift` above its level.
    """
    count = int(round(2 * SPAN / STEP)) + 1
    offsets = np.linspace(-SPAN, SPAN, count)
    targets = []
    labels = []
    for name, _, level, direction, _ in CROSSINGS:
        centre = (low if level == "v_lo" else high) + shift
        if name == "high_up":
            slew = np.linspace(low + shift - SPAN, high + shift - SPAN, SLEW_STROBES + 2)[1:-1]
            targets.extend(slew)
            labels.extend([""] * len(slew))
        targets.extend(centre + offsets[::direction])
        labels.extend([name] * count)
    return np.array(targets), labels


def strobe_edges(count):
    return FIRST_STROBE + T_REF * np.arange(count)


def ramp_source(targets, edges, lag):
    """PWL points of a source that drives vctrl through a first-order lag along the targets.

    The source leads each straight piece by lag times its slope, so the RC follows the line.
    """
    slopes = np.append(np.diff(targets) / np.diff(edges), 0.0)
    points = [f"0 {targets[0]:.6f}"]
    before = 0.0
    for when, target, slope in zip(edges, targets, slopes):
        points.append(f"{when:.6e} {target + lag * before:.6f}")
        points.append(f"{when + EDGE:.6e} {target + lag * slope:.6f}")
        before = slope
    return points


# DECK

def deck(vdd, rscale, cscale, targets=None):
    """bias_gen and vc_monitor, vctrl through the filter's impedance, strobed by the reference.

    With no targets the deck solves the operating point with the strobe low, which gives the
    levels that bias_gen sets with the comparators idle. With targets, vctrl passes each target at
    its strobe's rising edge, on straight lines between them.
    """
    if targets is None:
        source = f"vramp ramp 0 {WINDOW_EDGE}"
    else:
        edges = strobe_edges(len(targets))
        stop = edges[-1] + (DECIDE_AFTER + 0.1) * T_REF
        source = f"vramp ramp 0 pwl({' '.join(ramp_source(targets, edges, FILTER_OHMS * rscale * FILTER_C2 * cscale))})"
    lines = [
        "vc_monitor: vctrl ramped through both alarm levels, strobed by the reference",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("vc_monitor").rstrip(),
        "",
        *blocks.supply_and_bias(vdd),
        "",
        "* VCTRL",
        "* A source behind the loop filter's R into its C2, the impedance the pump sees at vctrl.",
        source,
        f"rramp ramp vctrl {FILTER_OHMS * rscale:.1f}",
        f"cramp vctrl 0 {FILTER_C2 * cscale:.4e}",
        "",
        "* REFERENCE",
        "* A source behind 200 Ohm, as at ref_in, and two inverters.",
        f"vst st_src 0 pulse(0 {vdd} {FIRST_STROBE - 2 * EDGE:.5e} {EDGE:.3e} {EDGE:.3e}"
        f" {T_REF / 2 - EDGE:.5e} {T_REF:.5e})",
        "rst st_src st_in 200",
        "Nps1 st_mid st_in vdd vdd pmos_lvt l=20n nfin=2",
        "Nns1 st_mid st_in 0 0 nmos_lvt l=20n nfin=2",
        "Nps2 strobe st_mid vdd vdd pmos_lvt l=20n nfin=4",
        "Nns2 strobe st_mid 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* MONITOR AND THE LOGIC INPUTS IT DRIVES",
        "xmon vctrl v_lo v_hi strobe vc_low vc_high vdd 0 vc_monitor",
        "Npl lowb vc_low vdd vdd pmos_lvt l=20n nfin=1",
        "Nnl lowb vc_low 0 0 nmos_lvt l=20n nfin=1",
        "Nph highb vc_high vdd vdd pmos_lvt l=20n nfin=1",
        "Nnh highb vc_high 0 0 nmos_lvt l=20n nfin=1",
        "",
        # Held decisions start low: a latch left at its balance point resolves at a random step.
        f".ic v(xmon.xlow.s)=0 v(xmon.xlow.sb)={vdd} v(xmon.xhigh.s)=0 v(xmon.xhigh.sb)={vdd}",
        comparator.OPTIONS,
        ".control",
        "set num_threads=1",
    ]
    if targets is None:
        lines += ["op", "wrdata levels.txt v(v_lo) v(v_hi)"]
    else:
        lines += [
            "save " + " ".join(f"v({name})" for name in VECTORS),
            f"tran 1p {stop:.5e} 0 {{max_step}}",
            "rusage all",
            "wrdata result.txt " + " ".join(f"v({name})" for name in VECTORS),
        ]
    lines += ["echo deck_finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(path):
    """v_lo and v_hi of the operating point, written by wrdata as one row."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise spice.SimulationError(f"{path}: {garbled}") from None
    if data.shape != (1, 4) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: not one operating point of v_lo and v_hi")
    return {"v_lo": float(data[0, 1]), "v_hi": float(data[0, 3])}


def mismatched(text, seed):
    return text if seed is None else mismatch.expand(text, seed)[0]


def run_seed(corner, seed, folder):
    """The seed's levels with the comparators idle, then one ramp through both (seed None: nominal).

    A strobe that lands within microvolts of a trip regenerates for long enough to stop the run,
    so a second attempt moves the ramp by half a step and a third takes 4 ps steps. Every attempt
    counts in the bench's time.
    """
    vdd = corner["vdd"]
    spice.run(mismatched(deck(vdd, corner["rscale"], corner["cscale"]), seed), "levels", folder)
    levels = read_levels(os.path.join(folder, "levels.txt"))
    attempts = [(0.0, MAX_STEP), (STEP / 2, MAX_STEP), (0.0, RETRY_STEP)]
    for index, (shift, step) in enumerate(attempts):
        targets, labels = ramp_plan(levels["v_lo"], levels["v_hi"], shift)
        text = mismatched(deck(vdd, corner["rscale"], corner["cscale"], targets), seed)
        try:
            spice.run(text.replace("{max_step}", f"{step:.3e}"), "ramp" if index == 0 else f"ramp_retry{index}",
                      folder)
            break
        except spice.SimulationError:
            if index == len(attempts) - 1:
                raise
            # ngspice's own words would read as a failed run, so the notice only names the log
            print(f"seed {seed}: ramp attempt {index + 1} did not finish (see its log in {folder});"
                  f" attempt {index + 2}", file=sys.stderr)
    table = comparator.read_result(os.path.join(folder, "result.txt"), VECTORS)
    return levels, labels, table


# MEASUREMENT

def crossing(values, decisions, after):
    """vctrl where the decision changes along one monotonic crossing, halfway between the strobes.

    The decision must change exactly once, to `after`.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.size != decisions.size or values.size < 2:
        raise ValueError("values and decisions must pair up, at least two of each")
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("vctrl does not move one way through the crossing")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 0:
        raise ValueError(f"the decision stays {decisions[0]} from {values[0]:.4f} to {values[-1]:.4f} V")
    if changes.size > 1 or decisions[-1] != after:
        raise ValueError(f"the decision does not turn once to {after}: {decisions.tolist()}")
    return float((values[changes[0]] + values[changes[0] + 1]) / 2)


def judge(levels, labels, table, vdd):
    """Each crossing's trip, its error against the idle level, and its distance from the window end."""
    count = len(labels)
    labels = np.array(labels)
    results = {}
    for name, output, level, _, after in CROSSINGS:
        values, decisions = comparator.sample(table["time"], table["strobe"], table[output], table["vctrl"],
                                              vdd, count, T_REF)
        serves = labels == name
        trip = crossing(values[serves], decisions[serves], after)
        end = WINDOW_EDGE if level == "v_lo" else vdd - WINDOW_EDGE
        results[name] = {
            "trip_v": trip,
            "error_mv": 1e3 * (trip - levels[level]),
            "window_mv": 1e3 * (trip - end),
        }
    return results


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        vdd = corner["vdd"]
        errors = []
        windows = []
        for seed in SEEDS:
            levels, labels, table = run_seed(corner, seed, os.path.join(folder, f"seed{seed}"))
            results = judge(levels, labels, table, vdd)
            print(f"seed{seed}_v_lo_v = {levels['v_lo']:.5f}")
            print(f"seed{seed}_v_hi_v = {levels['v_hi']:.5f}")
            for name, result in results.items():
                print(f"seed{seed}_{name}_trip_v = {result['trip_v']:.5f}")
                print(f"seed{seed}_{name}_error_mv = {result['error_mv']:.2f}")
                print(f"seed{seed}_{name}_window_mv = {result['window_mv']:.2f}")
                errors.append(result["error_mv"])
                windows.append(result["window_mv"])
    except (spice.SimulationError, ValueError) as failure:
        print(f"vc_monitor bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"trip_error_signed_mv = {worst(errors):.2f}")
    print(f"trip_error_mv = {abs(worst(errors)):.2f}")
    print(f"window_distance_signed_mv = {worst(windows):.2f}")
    print(f"window_distance_mv = {abs(worst(windows)):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
