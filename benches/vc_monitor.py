import os
import resource
import sys

import numpy as np

from benches import comparator, mismatch, spice

T_REF = 4e-9
FIRST_STROBE = 1e-9
DECIDE_AFTER = 0.35         # of a period after the rising strobe edge
EDGE = 20e-12
WINDOW_EDGE = 0.22          # V from either rail: the control window's ends
SPAN = 12e-3                # V each side of a level, the trip row's own limit
PROBES = 4                  # halvings of the span: the trip lies within 0.75 mV of its figure,
                            # 0.8 mV where a retry moved a probe
FILTER_OHMS = 3.3e3         # the loop filter's R and C2, the impedance vctrl sees
FILTER_C2 = 3.6e-12
MAX_STEP = 100e-12
RETRY_STEP = 4e-12
RETRY_SHIFT = 0.1e-3        # V, moves a probe off a trip that regenerates for too long
SEEDS = range(1, 17)
VECTORS = ["strobe", "vc_low", "vc_high"]

# Crossings: the comparator, its level, the direction vctrl comes from and the decision once
# vctrl has passed the level.
CROSSINGS = (
    ("low_up", "vc_low", "low", +1, 0),
    ("low_down", "vc_low", "low", -1, 1),
    ("high_up", "vc_high", "high", +1, 1),
    ("high_down", "vc_high", "high", -1, 0),
)


# DECK

def latch_state(vdd, instance, decision):
    """.ic values of a comparator's held latch for a held decision (hi follows s)."""
    return [f"v(xmon.{instance}.s)={vdd * decision:g}", f"v(xmon.{instance}.sb)={vdd * (1 - decision):g}"]


def deck(vdd, rscale, cscale, vctrl=None, held=(0, 0)):
    """vc_monitor with vctrl behind the filter's impedance and one strobe from the reference.

    With no vctrl the deck solves the operating point with the strobe low, which gives the
    monitor's levels with the comparators idle. With vctrl, both comparators start precharged
    with the held decisions (vc_low, vc_high) and decide once.
    """
    lines = [
        "vc_monitor: one decision of both alarms at a held vctrl, strobed by the reference",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("vc_monitor").rstrip(),
        "",
        "* SUPPLY",
        f"vdd vdd 0 {vdd}",
        "",
        "* VCTRL",
        "* A source behind the loop filter's R into its C2, the impedance the pump sees at vctrl.",
        f"vramp ramp 0 {WINDOW_EDGE if vctrl is None else vctrl:.6f}",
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
        "* ENABLE",
        f"venable enable 0 {vdd}",
        "",
        "* MONITOR AND THE LOGIC INPUTS IT DRIVES",
        "xmon vctrl strobe vc_low vc_high enable vdd 0 vc_monitor",
        "Npl lowb vc_low vdd vdd pmos_lvt l=20n nfin=1",
        "Nnl lowb vc_low 0 0 nmos_lvt l=20n nfin=1",
        "Nph highb vc_high vdd vdd pmos_lvt l=20n nfin=1",
        "Nnh highb vc_high 0 0 nmos_lvt l=20n nfin=1",
        "",
        # A held latch left at its balance point by the operating point resolves at a random step.
        ".ic " + " ".join(latch_state(vdd, "xlow", held[0]) + latch_state(vdd, "xhigh", held[1])),
        comparator.OPTIONS,
        ".control",
        "set num_threads=1",
    ]
    if vctrl is None:
        lines += ["op", "wrdata levels.txt v(xmon.lo_ref) v(xmon.hi_ref)"]
    else:
        # The run ends before the strobe falls: the precharge after it costs a third of a
        # strobe's time points and tells nothing, since the operating point starts precharged.
        stop = FIRST_STROBE + (DECIDE_AFTER + 0.1) * T_REF
        lines += [
            "save " + " ".join(f"v({name})" for name in VECTORS),
            f"tran 1p {stop:.5e} 0 {{max_step}}",
            "rusage all",
            "wrdata result.txt " + " ".join(f"v({name})" for name in VECTORS),
        ]
    lines += ["echo deck_finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(path):
    """The monitor's low and high levels at the operating point."""
    return spice.read_point(path, ("low", "high"))


def mismatched(text, seed):
    return text if seed is None else mismatch.expand(text, seed)[0]


# SEARCH

def bisect(decide, direction, after, span=SPAN, probes=PROBES):
    """Trip offset from the level by halving the span `probes` times.

    decide(offset) gives the decision and the offset it was taken at, which a retry may have moved.
    The decision is `after` on the side of the trip that vctrl moves to (direction +1: above). An
    interval left at an end of the span needs that end to show the trip inside, or the trip lies
    beyond the span.
    """
    low, high = -span, span
    for _ in range(probes):
        decision, taken = decide((low + high) / 2)
        if (decision == after) == (direction > 0):
            high = taken
        else:
            low = taken
    for end, inside in ((-span, low), (span, high)):
        if end == inside and (decide(end)[0] == after) != (end * direction > 0):
            raise ValueError(f"the decision at {1e3 * end:+.1f} mV from the level is on the wrong side:"
                             " the trip lies beyond the span")
    return (low + high) / 2


def run_decision(corner, seed, folder, vctrl, held, output, name):
    """One strobe at a held vctrl (seed None: nominal devices).

    A probe within microvolts of a trip regenerates for long enough to stop the run, so a second
    attempt moves it by RETRY_SHIFT and a third takes 4 ps steps. Every attempt counts in the
    bench's time. Returns the decision and the vctrl it was taken at.
    """
    vdd = corner["vdd"]
    attempts = [(vctrl, MAX_STEP), (vctrl + RETRY_SHIFT, MAX_STEP), (vctrl, RETRY_STEP)]
    decks = [mismatched(deck(vdd, corner["rscale"], corner["cscale"], value, held), seed)
             .replace("{max_step}", f"{step:.3e}") for value, step in attempts]
    value = attempts[spice.run_first(decks, name, folder)][0]
    # each probe keeps its record, since the next run writes result.txt again
    record = os.path.join(folder, f"{name}.txt")
    os.replace(os.path.join(folder, "result.txt"), record)
    table = comparator.read_result(record, VECTORS)
    _, decisions = comparator.sample(table["time"], table["strobe"], table[output], table["strobe"], vdd, 1, T_REF)
    return int(decisions[0]), value


def run_seed(corner, seed, folder):
    """The seed's levels with the comparators idle, then each crossing's trip by bisection."""
    vdd = corner["vdd"]
    spice.run(mismatched(deck(vdd, corner["rscale"], corner["cscale"]), seed), "levels", folder)
    levels = read_levels(os.path.join(folder, "levels.txt"))
    trips = {}
    for name, output, level, direction, after in CROSSINGS:
        # vctrl comes from the other side of the level, so the held decision is the one before it
        held = (1 - after, 0) if output == "vc_low" else (0, 1 - after)
        probes = []

        def decide(offset):
            decision, value = run_decision(corner, seed, folder, levels[level] + offset, held, output,
                                           f"{name}_{len(probes)}")
            probes.append((value, decision))
            return decision, value - levels[level]

        trips[name] = levels[level] + bisect(decide, direction, after)
        for value, decision in probes:
            print(f"seed{seed}_{name}: {1e3 * (value - levels[level]):+.2f} mV -> {output} = {decision}",
                  file=sys.stderr)
    return levels, trips


# MEASUREMENT

def judge(levels, trips, vdd):
    """Each crossing's trip, its error against the idle level, and its distance from the window end."""
    results = {}
    for name, _, level, _, _ in CROSSINGS:
        end = WINDOW_EDGE if level == "low" else vdd - WINDOW_EDGE
        results[name] = {
            "trip_v": trips[name],
            "error_mv": 1e3 * (trips[name] - levels[level]),
            "window_mv": 1e3 * (trips[name] - end),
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
            levels, trips = run_seed(corner, seed, os.path.join(folder, f"seed{seed}"))
            results = judge(levels, trips, vdd)
            print(f"seed{seed}_low_level_v = {levels['low']:.5f}")
            print(f"seed{seed}_high_level_v = {levels['high']:.5f}")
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
