import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import blocks, measure, spice

# KICKS
# One stage stands for the four, and s1p for every stage output: by the ring's symmetry each of
# them sees the same sensitivity shifted by a multiple of an eighth of a cycle, and s1n is s1p
# half a cycle later. The tail stands for the four tails.
KINDS = {"output": "s1p", "tail": "xring.x1.tail"}
KICK_PHASES = 20                # kicks of each kind, walking through one cycle
# 2% of the output's charge swing (about 25 fF over 0.2 V). The tail swings only 35 mV and takes
# the same charge, 5 mV, since twice the charge there already moves its sensitivity by 7%.
KICK_CHARGE = 0.1e-15           # C
KICK_EDGE = 2e-12               # rise and fall of the triangular current pulse
KICK_SPACING_CYCLES = 2         # plus 1/KICK_PHASES; the swing recovers within a cycle
KICK_SETTLE_CYCLES = 1          # left out after a kick before its shift is read
START_CYCLES = 8                # the swing and the bias settle before the first kick
RUN_OUT_CYCLES = 2.5            # after the last kick's window, so its crossings stay inside the stop
STEP = 2e-12                    # the sensitivity's rms and mean move under 1% against 1.25 ps at tt
# Now and then a run stops with "timestep too small" on a pulse's corner, so all three runs go
# again with every pulse moved by a third of the step.
KICK_RETRY_SHIFTS = (0.0, STEP / 3, -STEP / 3)
# A kick leaves a shift of a few tenths of a picosecond, which the default reltol blurs with
# differences in the time steps of the two runs, so the runs that are compared solve tighter.
TOLERANCES = ".options reltol=1e-4 vntol=1e-7"
LINEARITY_LIMIT_PCT = 10.0
SAVED = "v(s1p) v(s1n) v(s4p) v(s4n) v(xring.x1.tail) v(xring.vbp) v(nbias) v(xring.vfine)"
SAVED_NAMES = ["s1p", "s1n", "s4p", "s4n", "tail", "vbp", "nbias", "vfine"]

# NOISE AT THE CYCLE'S BIAS POINTS
NOISE_POINTS = 16
NOISE_SWEEP = "dec 1 1e3 1e8 1"  # the last 1 asks for every device's share
HELD = ("outp", "outn", "tail")
GROUPS = {
    "input pair": ("ninp", "ninn"),
    "cross pair": ("nxp", "nxn"),
    "loads": ("nlp", "nln", "rlp", "rln"),
    "load capacitors": ("ncp", "ncn"),
    "tail legs": ("nfixa", "nfixb", "nfine", "nb3a", "nb3b", "nb2a", "nb2b", "nb1a", "nb1b", "nb0a", "nb0b",
                  "ns3", "ns2", "ns1", "ns0", "nsfix", "nsfine"),
}
STAGES = 4
FLICKER_SLOPE_SPREAD = 0.05     # 1/f noise must fall 10x over a decade within this share


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RING RUNS

def kick_times(period, count):
    spacing = (KICK_SPACING_CYCLES + 1.0 / KICK_PHASES) * period
    return START_CYCLES * period + spacing * np.arange(count)


def kick_source(name, node, times, charges):
    """Triangular current pulses into a node; a zero charge keeps the pulse's time points."""
    points = ["0 0"]
    for start, charge in zip(times, charges):
        peak = charge / KICK_EDGE
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {peak:.5e} {start + 2 * KICK_EDGE:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_plan(period):
    """Every run has the same pulse times: the outputs' kicks first, then the tail's."""
    times = kick_times(period, len(KINDS) * KICK_PHASES)
    nominal = {}
    for index, kind in enumerate(KINDS):
        charges = np.zeros(times.size)
        charges[index * KICK_PHASES:(index + 1) * KICK_PHASES] = KICK_CHARGE
        nominal[kind] = charges
    # half the charge at even phases and double at odd ones, against the nominal kicks at the same times
    scale = np.where(np.arange(times.size) % 2 == 0, 0.5, 2.0)
    plans = {
        "quiet": {kind: np.zeros(times.size) for kind in KINDS},
        "kicked": nominal,
        "scaled": {kind: nominal[kind] * scale for kind in KINDS},
    }
    stop = times[-1] + (KICK_SPACING_CYCLES + RUN_OUT_CYCLES) * period
    return times, plans, stop


def ring_run(vdd, band, vctrl, folder, name, charges, times, stop):
    # a folder each, since every run writes its own .spiceinit while the other one reads
    folder = os.path.join(folder, name)
    sources = [kick_source(f"ikick{kind}", node, times, charges[kind]) for kind, node in KINDS.items()]
    runs = [(name + "_counted", band, vctrl, stop, STEP, SAVED)]
    log = spice.run(blocks.ring_deck(vdd, runs, extra=sources + [TOLERANCES]), name, folder)
    return spice.read_table(os.path.join(folder, f"{name}_counted.txt"), SAVED_NAMES), counts(log, name)


def counts(log, name):
    figures = {}
    for key, label in (("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                       ("iterations", "Transient iterations"), ("seconds", "Total analysis time (seconds)")):
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise spice.SimulationError(f"{name}: no '{label}' in the log")
        figures[key] = float(match.group(1))
    return figures


def zero_crossings(table):
    """Differential crossings of stage 1, both ways, in time order."""
    difference = table["s1p"] - table["s1n"]
    try:
        rising = measure.crossings(table["time"], difference, 0.0)
        falling = measure.crossings(table["time"], difference, 0.0, rising=False)
    except ValueError as error:
        raise spice.SimulationError(f"ring: {error}") from None
    return rising, np.sort(np.concatenate([rising, falling]))


def phase_of(times, rising, period):
    """Position in the cycle (0 to 1) after the last rising crossing of s1p - s1n."""
    before = np.searchsorted(rising, times) - 1
    if np.any(before < 0):
        raise spice.SimulationError("a kick or a noise point comes before the first crossing")
    return ((times - rising[before]) / period) % 1.0


def shifts(quiet_edges, edges, times, period, stop):
    """Time shift each kick leaves: the mean offset of the settled crossings after it against before it."""
    # the runs' last crossings may fall either side of the stop, so they are left out
    count = np.count_nonzero(quiet_edges < stop - period / 4)
    if edges.size < count:
        raise spice.SimulationError(f"{edges.size} crossings against {count} without kicks")
    quiet_edges = quiet_edges[:count]
    offset = edges[:count] - quiet_edges
    ends = np.append(times[1:], times[-1] + (KICK_SPACING_CYCLES + 1.0 / KICK_PHASES) * period)
    windows = [(times[0] - period, times[0])]
    windows += [(start + KICK_SETTLE_CYCLES * period, end) for start, end in zip(times, ends)]
    levels = []
    for start, end in windows:
        window = (quiet_edges > start) & (quiet_edges < end)
        if window.sum() < 2:
            raise spice.SimulationError(f"{window.sum()} settled crossings between {start:.4g} and {end:.4g} s")
        levels.append(offset[window].mean())
    return np.diff(levels)


def periodic_interpolation(phases, values, at):
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    return np.interp(at, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def cycle_mean(phases, values, power):
    """Mean of the sensitivity's power over a cycle, on an even grid between the kicks' phases."""
    grid = np.arange(256) / 256
    return float(np.mean(periodic_interpolation(np.asarray(phases), np.asarray(values), grid) ** power))


# HELD NOISE DECK

def cell_devices(netlist_path):
    """Devices of delay_cell and their two current terminals, from the netlist the bench runs."""
    with open(netlist_path) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+delay_cell\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError("no delay_cell in the netlist")
    ports = [port.lower() for port in body.group(1).split()]
    devices = {}
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+$":
            continue
        name = words[0].lower()
        if name[0] == "n" or name[0] == "p":
            devices[name] = (words[1].lower(), words[3].lower())
        elif name[0] == "r":
            devices[name] = (words[1].lower(), words[2].lower())
        elif name[0] != "c":
            raise spice.SimulationError(f"delay_cell: no rule for device {name}")
    grouped = {device for names in GROUPS.values() for device in names}
    if set(devices) != grouped:
        raise spice.SimulationError(f"delay_cell devices {sorted(set(devices) ^ grouped)} are not grouped as expected")
    return ports, devices


def held_node(node, devices, ports, passed=()):
    """The held node a terminal's noise current reaches: itself, or the tail through the devices
    of its leg (a band switch, the upper half of a stacked leg)."""
    if node in HELD:
        return node
    if node in ports or node in passed:
        return None
    for first, second in devices.values():
        if node in (first, second):
            other = second if node == first else first
            if held_node(other, devices, ports, (*passed, node)) == "tail":
                return "tail"
    return None


def noise_deck(vdd, band, points):
    """One delay cell, every port and its tail held at the cycle's points, noise into each held node."""
    lines = [
        "ring noise: one delay cell held at points of the cycle",
        spice.netlist_includes().rstrip(),
        "",
        f"vdd vdd 0 {vdd} ac 1",
        "vinp inp 0 0",
        "vinn inn 0 0",
        "voutp outp 0 0",
        "voutn outn 0 0",
        "vtail xcell.tail 0 0",
        "vvbp vbp 0 0",
        "vnbias nbias 0 0",
        "vvfine vfine 0 0",
    ]
    lines += [f"v{bit} {bit} 0 {level}" for bit, level in blocks.band_levels(band, vdd).items()]
    lines += [
        "xcell inp inn outp outn vbp nbias vfine b3 b2 b1 b0 vdd vdd 0 delay_cell",
        # the current into each held node, as a voltage across 1 Ohm, for .noise
        "hsoutp soutp 0 voutp 1",
        "hsoutn soutn 0 voutn 1",
        "hstail stail 0 vtail 1",
        ".options sparse",
        "",
        ".control",
        "set num_threads=1",
    ]
    # stage 1 takes stage 4 crossed
    sources = {"vinp": "s4n", "vinn": "s4p", "voutp": "s1p", "voutn": "s1n", "vtail": "tail",
               "vvbp": "vbp", "vnbias": "nbias", "vvfine": "vfine"}
    for index, values in enumerate(points):
        for source, name in sources.items():
            lines.append(f"alter {source} dc={values[name]:.6f}")
        for held in HELD:
            lines += [
                f"noise v(s{held}) vdd {NOISE_SWEEP}",
                "setplot noise1",
                f"write noise_{index:02d}_{held}.raw",
                "destroy all",
            ]
    return blocks.finish(lines)


def device_noise(folder, count, devices, ports):
    """White (A^2/Hz) and flicker (A^2 at 1 Hz) noise current of every device at every point."""
    white = {name: np.zeros(count) for name in devices}
    flicker = {name: np.zeros(count) for name in devices}
    for index in range(count):
        spectra = {held: spice.read_raw(os.path.join(folder, f"noise_{index:02d}_{held}.raw")) for held in HELD}
        for name, (first, second) in devices.items():
            held = held_node(first, devices, ports) or held_node(second, devices, ports)
            # the load capacitors' channels touch no held node, only their gates do
            if held is None:
                continue
            data = spectra[held]
            key = f"onoise_{name[0]}.xcell.{name}"
            if key not in data or key + "_1overf" not in data:
                raise spice.SimulationError(f"no noise of {name} at point {index}")
            frequency = data["frequency"]
            total = data[key] ** 2
            slow = data[key + "_1overf"] ** 2
            if not np.all(np.isfinite(total)) or frequency.size < 3:
                raise spice.SimulationError(f"noise of {name} at point {index} is unusable")
            white[name][index] = total[-1] - slow[-1]
            products = slow * frequency
            if products[0] > 0 and abs(products[1] / products[0] - 1) > FLICKER_SLOPE_SPREAD:
                raise spice.SimulationError(f"flicker noise of {name} does not fall as 1/f")
            flicker[name][index] = products[0]
    return white, flicker


# PHASE NOISE

def ring_phase_noise(corner, folder, band, vctrl):
    """Free-running phase noise of the ring from its impulse sensitivity and its devices' noise."""
    spent = cpu_seconds()
    vdd = corner["vdd"]
    folder = os.path.join(folder, "ring_noise")
    os.makedirs(folder, exist_ok=True)

    # frequency first, so the kicks walk evenly through the cycle
    stop, step = blocks.ring_plan(band, vctrl, vdd)
    plan = [("ring_noise_plan", band, vctrl, stop, step, blocks.RING_VECTORS)]
    nudge = blocks.run_ring(vdd, plan, folder, "ring_noise_plan")["ring_noise_plan"]
    vctrl += nudge
    period = 1.0 / blocks.ring_frequency(os.path.join(folder, "ring_noise_plan.txt"))

    times, plans, stop = kick_plan(period)
    for retry, moved in enumerate(KICK_RETRY_SHIFTS):
        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                futures = {name: pool.submit(ring_run, vdd, band, vctrl, folder, name, charges, times + moved, stop)
                           for name, charges in plans.items()}
                results = {name: future.result() for name, future in futures.items()}
            break
        except spice.SimulationError:
            if retry == len(KICK_RETRY_SHIFTS) - 1:
                raise
    times = times + moved
    quiet = results["quiet"][0]
    rising, quiet_edges = zero_crossings(quiet)
    settled = rising[rising > START_CYCLES * period / 2]
    f0 = (settled.size - 1) / (settled[-1] - settled[0])
    period = 1.0 / f0

    # sensitivity in rad per coulomb; a later crossing is a phase lag
    centres = times + KICK_EDGE
    phases = phase_of(centres, rising, period)
    delays = {name: shifts(quiet_edges, zero_crossings(results[name][0])[1], times, period, stop)
              for name in ("kicked", "scaled")}
    sensitivity, linearity = {}, 0.0
    for index, kind in enumerate(KINDS):
        part = slice(index * KICK_PHASES, (index + 1) * KICK_PHASES)
        nominal = -2 * np.pi * f0 * delays["kicked"][part] / KICK_CHARGE
        scaled = -2 * np.pi * f0 * delays["scaled"][part] / plans["scaled"][kind][part]
        sensitivity[kind] = (phases[part], nominal)
        linearity = max(linearity, 100 * np.max(np.abs(scaled - nominal)) / np.max(np.abs(nominal)))

    # bias points of one cycle, the last whole one of the run without kicks
    last = rising[-1]
    moments = last - period + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    points = [{name: float(np.interp(moment, quiet["time"], quiet[name])) for name in SAVED_NAMES}
              for moment in moments]
    spice.run(noise_deck(vdd, band, points), "ring_noise_held", folder)
    ports, devices = cell_devices(os.environ.get("SIGNOFF_NETLIST", ""))
    white, flicker = device_noise(folder, NOISE_POINTS, devices, ports)

    # s1n is s1p half a cycle later
    at = phase_of(moments, rising, period)
    held_sensitivity = {
        "outp": periodic_interpolation(*sensitivity["output"], at),
        "outn": periodic_interpolation(*sensitivity["output"], (at + 0.5) % 1.0),
        "tail": periodic_interpolation(*sensitivity["tail"], at),
    }
    by_group = {}
    for group, names in GROUPS.items():
        a = b = 0.0
        for name in names:
            first, second = (held_node(node, devices, ports) for node in devices[name])
            # the noise current leaves the first terminal and enters the second
            gain = ((held_sensitivity[second] if second else 0.0)
                    - (held_sensitivity[first] if first else 0.0))
            a += np.mean(gain ** 2 * white[name]) / (4 * np.pi ** 2)
            b += np.mean(gain * np.sqrt(flicker[name])) ** 2 / (4 * np.pi ** 2)
        by_group[group] = (STAGES * a, STAGES * b)
    a = sum(value[0] for value in by_group.values())
    b = sum(value[1] for value in by_group.values())

    node_white = {held: np.zeros(NOISE_POINTS) for held in HELD}
    for name, (first, second) in devices.items():
        for node in {held_node(first, devices, ports), held_node(second, devices, ports)} - {None}:
            node_white[node] += white[name]
    for key, value in results.items():
        if value[1]["rejected"] > value[1]["points"] / 10:
            raise spice.SimulationError(f"ring run {key}: {value[1]['rejected']:.0f} rejected points")
    report = {
        "f0_hz": f0,
        "vctrl_v": vctrl,
        "vctrl_nudge_v": nudge,
        "white_rad2_hz": a,
        "flicker_rad2_hz2": b,
        "by_group": by_group,
        "isf_unit": "rad/fC",
        "isf_rms": {kind: np.sqrt(cycle_mean(*sensitivity[kind], 2)) * 1e-15 for kind in KINDS},
        "isf_dc": {kind: cycle_mean(*sensitivity[kind], 1) * 1e-15 for kind in KINDS},
        "isf": {kind: (phases_.tolist(), (values * 1e-15).tolist()) for kind, (phases_, values) in sensitivity.items()},
        "kick_charge_fc": KICK_CHARGE * 1e15,
        "kick_linearity_pct": linearity,
        "kick_retries": retry,
        "node_white_a2_hz": {node: float(np.mean(value)) for node, value in node_white.items()},
        "ring_runs": {name: value[1] for name, value in results.items()},
        "spice_cpu_s": cpu_seconds() - spent,
    }
    if not linearity <= LINEARITY_LIMIT_PCT:
        raise spice.SimulationError(f"kick sensitivity moves {linearity:.1f}% with half or double the charge")
    if not (a > 0 and b >= 0):
        raise spice.SimulationError(f"phase noise coefficients a = {a:.3g}, b = {b:.3g}")
    return report


# CHECK OF THE METHOD
# The free-running ring with seeded white noise currents into every stage output and tail, each
# the cycle's mean of the white noise its node gets in the held deck. The accumulated jitter of
# stage 1 against the delay is compared with the sensitivity's prediction for the same sources.
CHECK_SEED = 20261
CHECK_SAMPLE = 5e-12            # s between noise samples, 50 a cycle
CHECK_CYCLES = 400
CHECK_SKIP_CYCLES = 8
CHECK_DELAYS = (1, 2, 4, 8, 16, 32)     # cycles
CHECK_JUDGED = 8
CHECK_SCALE = 1.0               # one factor on every source and on the prediction
CHECK_LIMIT_DB = 3.0
OUTPUT_NODES = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
TAIL_NODES = ("xring.x1.tail", "xring.x2.tail", "xring.x3.tail", "xring.x4.tail")


def noise_source(name, node, psd, stop, generator):
    """White current of one-sided density psd (A^2/Hz) as a seeded piecewise-linear source."""
    times = np.arange(0.0, stop + CHECK_SAMPLE, CHECK_SAMPLE)
    values = generator.normal(0.0, np.sqrt(psd / (2 * CHECK_SAMPLE)), times.size)
    pairs = [f"{time:.5e} {value:.5e}" for time, value in zip(times, values)]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return [f"{name} 0 {node} pwl("] + [f"+ {row}" for row in rows] + ["+ )"]


def noise_check(corner, folder, band, vctrl):
    report = ring_phase_noise(corner, folder, band, vctrl)
    spent = cpu_seconds()
    vdd = corner["vdd"]
    f0 = report["f0_hz"]
    folder = os.path.join(folder, "ring_noise")
    density = {"output": CHECK_SCALE * report["node_white_a2_hz"]["outp"],
               "tail": CHECK_SCALE * report["node_white_a2_hz"]["tail"]}
    squares = {kind: cycle_mean(phases, values, 2) * 1e30 for kind, (phases, values) in report["isf"].items()}
    predicted_a = (len(OUTPUT_NODES) * squares["output"] * density["output"]
                   + len(TAIL_NODES) * squares["tail"] * density["tail"]) / (4 * np.pi ** 2)

    stop = CHECK_CYCLES / f0
    generator = np.random.default_rng(CHECK_SEED)
    sources = []
    for index, node in enumerate(OUTPUT_NODES):
        sources += noise_source(f"inoise{index}", node, density["output"], stop, generator)
    for index, node in enumerate(TAIL_NODES):
        sources += noise_source(f"inoisetail{index}", node, density["tail"], stop, generator)
    runs = [("noise_check_counted", band, report["vctrl_v"], stop, STEP, "v(s1p) v(s1n)")]
    log = spice.run(blocks.ring_deck(vdd, runs, extra=sources + [TOLERANCES]), "noise_check", folder)
    figures = counts(log, "noise_check")
    table = spice.read_table(os.path.join(folder, "noise_check_counted.txt"), ["s1p", "s1n"])
    rising, _ = zero_crossings({"time": table["time"], "s1p": table["s1p"], "s1n": table["s1n"]})
    rising = rising[CHECK_SKIP_CYCLES:]
    rows = []
    for delay in CHECK_DELAYS:
        spans = rising[delay:] - rising[:-delay]
        measured = float(np.var(spans))
        predicted = predicted_a * delay / f0 / (2 * f0 ** 2)
        rows.append((delay, np.sqrt(measured), np.sqrt(predicted), 10 * np.log10(measured / predicted)))
    return {"report": report, "predicted_a": predicted_a, "density_a2_hz": density, "mean_square": squares,
            "rows": rows, "cycles": int(rising.size), "counts": figures,
            "spice_cpu_s": report["spice_cpu_s"] + cpu_seconds() - spent}


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        band, vctrl = int(sys.argv[-2]), float(sys.argv[-1])
        if sys.argv[1] == "check":
            check = noise_check(corner, folder, band, vctrl)
            report = check["report"]
        else:
            check = None
            report = ring_phase_noise(corner, folder, band, vctrl)
    except spice.SimulationError as failure:
        print(f"ring noise failed: {failure}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "ring_noise.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    for key in ("f0_hz", "white_rad2_hz", "flicker_rad2_hz2", "kick_linearity_pct", "spice_cpu_s"):
        print(f"{key} = {report[key]:.5g}")
    for kind in KINDS:
        print(f"isf_rms_{kind} = {report['isf_rms'][kind]:.5g}")
        print(f"isf_dc_{kind} = {report['isf_dc'][kind]:.5g}")
    for group, (a, b) in report["by_group"].items():
        print(f"{group.replace(' ', '_')}_a = {a:.4g}")
        print(f"{group.replace(' ', '_')}_b = {b:.4g}")
    if check:
        print(f"check_predicted_a = {check['predicted_a']:.5g}")
        print(f"check_cycles = {check['cycles']}")
        for delay, measured, predicted, difference in check["rows"]:
            print(f"check_{delay}_cycles_measured_ps = {measured * 1e12:.4f}")
            print(f"check_{delay}_cycles_predicted_ps = {predicted * 1e12:.4f}")
            print(f"check_{delay}_cycles_db = {difference:.2f}")
        print(f"check_points = {check['counts']['points']:.0f}")
        print(f"check_iterations = {check['counts']['iterations']:.0f}")
        print(f"check_spice_cpu_s = {check['spice_cpu_s']:.1f}")
        judged = [row for row in check["rows"] if row[0] == CHECK_JUDGED][0]
        if abs(judged[3]) > CHECK_LIMIT_DB:
            print(f"noise check: {judged[3]:+.2f} dB at {CHECK_JUDGED} cycles", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
