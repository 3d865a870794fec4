import os
import resource
import sys

import numpy as np

from benches import blocks, measure, spice

BANDS = range(16)
WINDOW_EDGE = 0.22          # V from either rail
SETTLE_CYCLES = 3
MEASURE_CYCLES = 6
STEPS_PER_CYCLE = 50
MAX_STEP = 3e-12            # s; larger steps stall on convergence with the converters in the deck
GUESS_SPREAD = 0.15         # run length and step cover the guessed frequency within this share
MIN_SWING = 0.08            # V, differential peak to peak at stage 1
MAX_PERIOD_SPREAD = 0.02    # of the mean period, over the measured cycles
MAX_DRIFT = 5e-4            # frequency change between the halves of the measured cycles
MAX_BIAS_SHIFT = 20e-6      # V, nbias and vswing over the measured cycles against the operating point
COLUMNS = ["s1p", "s1n", "iring", "iconv", "nbias", "vswing"]
RETRY_STEP_DIVISOR = 2


# BENCH DECK

def guess_ghz(band, vctrl_high):
    """A rough band plan, within GUESS_SPREAD at every corner; it only sizes the run."""
    low = 1.8 + 0.225 * band
    return low + 0.5 if vctrl_high else low


def bias_gen_lines(enable=("ven ensrc 0 {vdd}",)):
    """bias_gen with the pump's input leg and the comparator diode as its loads; enable's source
    drives it through 1 kOhm."""
    return [
        "* BIAS",
        *enable,
        "ren ensrc enable 1k",
        "xbias enable nbias ibias_cp vswing v_lo v_mid v_hi v_tune ibias_cmp vdda 0 bias_gen",
        "Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=4",    # the pump's input leg
        "Ncmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=1",  # the comparator diode of the top level
        "cwenable enable 0 {cwire}",
        "cwnbias nbias 0 {cwire}",
        "cwvswing vswing 0 {cwire}",
        "cwvlo v_lo 0 {cwire}",
        "cwvmid v_mid 0 {cwire}",
        "cwvtune v_tune 0 {cwire}",
        "cwvhi v_hi 0 {cwire}",
        "cwicp ibias_cp 0 {cwire}",
        "cwicmp ibias_cmp 0 {cwire}",
    ]


def ring_deck(vdd, runs, vctrl_source=None, method="trap", bias=None):
    """One ngspice session: stage outputs and supply currents of every run in `runs`.

    Each run is (name, band, vctrl, stop time, step) and may end with a dict of DC sources to
    alter for it. vctrl_source replaces the DC control source, and a run's vctrl of None leaves it
    as it is. bias replaces bias_gen by lines that drive nbias, vswing and v_tune.
    """
    lines = [
        "osc: ring with converters and buffers, vctrl forced",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("ring").rstrip(),
        "",
        "* SUPPLIES",
        f"vring vddr 0 {vdd}",
        f"vconv vddc 0 {vdd}",
        f"vbuf vddb 0 {vdd}",
        f"vbias vdda 0 {vdd}",
        "",
    ]
    lines += bias or bias_gen_lines()
    lines += [
        "",
        "* CONTROL",
        vctrl_source or f"vctl vctls 0 {WINDOW_EDGE}",
        "rctl vctls vctrl 100",
        "cpad vctrl 0 5f",
    ]
    # Band bits are static levels, driven straight. Behind a resistance their femtosecond time
    # constants stall the time step.
    for bit in ("b3", "b2", "b1", "b0"):
        lines.append(f"v{bit} {bit} 0 0")
    lines += [
        "",
        "* RING AND LOADS",
        "xring vctrl v_tune nbias vswing b3 b2 b1 b0 vddr s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 ring",
        "xconvi s1p s1n clki vddc 0 0 0 vddc vddc 0 dse",
        "xconvq s3p s3n clkq vddc 0 0 0 vddc vddc 0 dse",
        "xbufi clki outi outib vddb 0 clk_buf",
        "xbufq clkq outq outqb vddb 0 clk_buf",
        "couti outi 0 10f",
        "coutib outib 0 10f",
        "coutq outq 0 10f",
        "coutqb outqb 0 10f",
        "xdivbi clki divi vddb 0 div_buf",
        "xdivbq clkq divq vddb 0 div_buf",
        # the prescaler's clock gates, without its dynamic nodes, which stall the operating point
        "cdivi divi 0 0.5f",
        "cdivq divq 0 0.5f",
        "",
        "* START-UP",
        # A step through 1 fF puts about 30 mV on s1p in the first 20 ps. An .ic split on
        # stage 1 is not used because the operating point then often fails to converge.
        f"vkick kick 0 pulse(0 {vdd} 5p 15p 15p 1 2)",
        "ckickp kick s1p 1f",
        "ckickn vdda s1n 1f",
        blocks.latch_start(vdd),
        # The MOS capacitors' inner drain nodes and the kit's unused thermal nodes float, so the
        # operating point needs rshunt.
        f".options klu rshunt=1e9 method={method}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for run in runs:
        name, band, vctrl, fstop, step = run[:5]
        lines += [f"alter v{bit} dc={level}" for bit, level in blocks.band_levels(band, vdd).items()]
        if vctrl is not None:
            lines.append(f"alter vctl dc={vctrl:.4f}")
        lines += [f"alter {source} dc={value:.6f}" for source, value in (run[5] if len(run) > 5 else {}).items()]
        lines += [
            f"tran {step:.4e} {fstop:.4e} 0 {step:.4e}",
            f"wrdata {name}.txt v(s1p) v(s1n) i(vring) i(vconv) v(nbias) v(vswing)",
            "destroy all",
        ]
    lines += ["rusage all", "echo deck_finished", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def rising_crossings(time, signal):
    """Times where signal rises through zero; none found is an empty record."""
    try:
        return measure.crossings(time, signal, 0.0)
    except ValueError:
        return np.array([])


def oscillation(table, vdd):
    """Frequency over the last measured cycles, its drift, the bias shift and the mean powers."""
    time = table["time"]
    differential = table["s1p"] - table["s1n"]
    crossings = rising_crossings(time, differential)
    if len(crossings) < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise spice.SimulationError(f"{len(crossings)} cycles, no steady oscillation")
    window = crossings[-(MEASURE_CYCLES + 1):]
    periods = np.diff(window)
    if periods.max() - periods.min() > MAX_PERIOD_SPREAD * periods.mean():
        raise spice.SimulationError("period not settled over the measured cycles")
    half = MEASURE_CYCLES // 2
    early = half / (window[half] - window[0])
    late = (MEASURE_CYCLES - half) / (window[-1] - window[half])
    drift = late / early - 1
    if abs(drift) > MAX_DRIFT:
        raise spice.SimulationError(f"frequency drifts by {100 * drift:.3f}% over the measured cycles")
    inside = (time >= window[0]) & (time <= window[-1])
    if np.ptp(differential[inside]) < MIN_SWING:
        raise spice.SimulationError("stage 1 swing below the converter's reach")

    # The bias filters settle in microseconds, so the run starts at their operating point and
    # must leave them there.
    shift = max(abs(table[node][inside].mean() - table[node][0]) for node in ("nbias", "vswing"))
    if shift > MAX_BIAS_SHIFT:
        raise spice.SimulationError(f"bias moved {1e6 * shift:.1f} uV from its operating point")

    span = window[-1] - window[0]
    ring = -vdd * np.trapezoid(table["iring"][inside], time[inside]) / span
    conv = -vdd * np.trapezoid(table["iconv"][inside], time[inside]) / span
    return {"f_ghz": MEASURE_CYCLES / span / 1e9, "drift": drift, "bias_shift_v": shift,
            "ring_mw": ring * 1e3, "conv_mw": conv * 1e3}


def overlap_pct(lower, upper):
    """Overlap of two tuning ranges as a share of the narrower one."""
    overlap = min(lower[1], upper[1]) - max(lower[0], upper[0])
    narrower = min(lower[1] - lower[0], upper[1] - upper[0])
    if narrower <= 0:
        return 0.0
    return 100.0 * overlap / narrower


def plan(band, vctrl_high, guess=None):
    """Stop time and step of a run; guess in Hz replaces the band plan's."""
    guess = guess or guess_ghz(band, vctrl_high) * 1e9
    cycles = SETTLE_CYCLES + MEASURE_CYCLES + 2
    fstop = cycles / ((1 - GUESS_SPREAD) * guess)
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * (1 + GUESS_SPREAD) * guess))
    return fstop, step


def short_run_frequency(table):
    """The frequency of a ring that ran too slowly for its run to hold the measured cycles, from the
    cycles it made; None when the run holds enough of them, or too few to tell."""
    crossings = rising_crossings(table["time"], table["s1p"] - table["s1n"])
    if len(crossings) >= SETTLE_CYCLES + MEASURE_CYCLES + 1 or len(crossings) < 3:
        return None
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def finished(folder, run):
    """True when a run wrote its output up to its stop time."""
    path = os.path.join(folder, f"{run[0]}.txt")
    if not os.path.isfile(path):
        return False
    try:
        time = np.loadtxt(path, ndmin=2)[:, 0]
    except ValueError:
        return False
    return len(time) > 1 and time[-1] >= 0.999 * run[3]


SOLVER_COUNTS = {
    "timepoints": "Transient timepoints",
    "iterations": "Transient iterations",
    "rejected": "Rejected timepoints",
    "analysis_s": "Total analysis time (seconds)",
}


def solver_counts(text):
    """ngspice's own counts from the last `rusage all` of a session, which sums all its runs."""
    counts = {}
    for line in text.splitlines():
        label, _, value = line.partition(" = ")
        for key, name in SOLVER_COUNTS.items():
            if label.strip() == name:
                try:
                    counts[key] = float(value)
                except ValueError:
                    raise spice.SimulationError(f"unreadable count: {line.strip()}") from None
    missing = [name for key, name in SOLVER_COUNTS.items() if key not in counts]
    if missing:
        raise spice.SimulationError(f"no solver count for {', '.join(missing)}")
    return counts


def deck_counts(folder, name):
    with open(os.path.join(folder, f"{name}.log")) as handle:
        try:
            return solver_counts(handle.read())
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{name}: {error}") from None


# At -40 C the operating point of a point now and then fails with either method, while the same
# deck a millivolt away converges. Such a point is run again a millivolt or two inside the window,
# which can only narrow the bands it reports.
INWARD_NUDGES = (1e-3, 2e-3)


def run_with_retry(vdd, runs, folder, name, bias=None):
    """Run every point; a point whose transient stops early is run again, finer and with gear,
    first at its own vctrl and then nudged inside the window.

    The converters' output nodes are stiff, and with trap at 50 steps a cycle a transient now and
    then ends in "timestep too small". Only the last deck must finish without an error.
    Returns the number of points run again, the number nudged and the solver counts of every deck.
    """
    for run in runs:
        path = os.path.join(folder, f"{run[0]}.txt")
        if os.path.exists(path):
            os.remove(path)
    try:
        spice.run(ring_deck(vdd, runs, bias=bias), name, folder)
    except spice.SimulationError:
        pass
    counts = deck_counts(folder, name)
    retried = [run for run in runs if not finished(folder, run)]
    nudged = 0
    attempts = (0.0,) + INWARD_NUDGES
    for attempt, nudge in enumerate(attempts):
        again = [(run[0], run[1], run[2] + (nudge if run[2] < vdd / 2 else -nudge), run[3],
                  run[4] / RETRY_STEP_DIVISOR) + tuple(run[5:]) for run in runs if not finished(folder, run)]
        if not again:
            break
        nudged += len(again) if nudge else 0
        deck_name = f"{name}_retry" if attempt == 0 else f"{name}_nudge{attempt}"
        try:
            spice.run(ring_deck(vdd, again, method="gear", bias=bias), deck_name, folder)
        except spice.SimulationError:
            if attempt == len(attempts) - 1:
                raise
        for key, value in deck_counts(folder, deck_name).items():
            counts[key] += value
    missing = [run[0] for run in runs if not finished(folder, run)]
    if missing:
        raise spice.SimulationError(f"no complete transient for {', '.join(missing)}")
    return len(retried), nudged, counts


def band_ranges(corner, folder):
    """Frequency at both window ends of every band, and the power at the top."""
    vdd = corner["vdd"]
    ends = (WINDOW_EDGE, vdd - WINDOW_EDGE)
    runs = []
    for band in BANDS:
        for high, vctrl in enumerate(ends):
            name = f"band{band:02d}_{'high' if high else 'low'}"
            runs.append((name, band, vctrl) + plan(band, high))
    retried, nudged, counts = run_with_retry(vdd, runs, folder, "osc")

    # The band plan's guess holds at the sign-off corners. Where the ring runs slower, as with fast
    # devices and slow passives at -40 C, a run too short for the measured cycles is run again,
    # planned from the frequency it showed.
    longer = []
    for name, band, vctrl, _, _ in runs:
        table = spice.read_table(os.path.join(folder, f"{name}.txt"), COLUMNS)
        frequency = short_run_frequency(table)
        if frequency:
            longer.append((name, band, vctrl) + plan(band, vctrl > vdd / 2, frequency))
    if longer:
        again, again_nudged, again_counts = run_with_retry(vdd, longer, folder, "osc_longer")
        retried += again
        nudged += again_nudged
        for key, value in again_counts.items():
            counts[key] += value

    ranges = {}
    power = {}
    for name, band, vctrl, _, _ in runs:
        table = spice.read_table(os.path.join(folder, f"{name}.txt"), COLUMNS)
        try:
            result = oscillation(table, vdd)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{name}: {error}") from None
        ranges.setdefault(band, [None, None])[vctrl > vdd / 2] = result["f_ghz"]
        power[name] = result
    return ranges, power, ends, len(longer), retried, nudged, counts


def report_bands(corner, folder):
    ranges, power, ends, longer, retried, nudged, counts = band_ranges(corner, folder)
    kvco = {band: (high - low) / (ends[1] - ends[0]) for band, (low, high) in ranges.items()}
    overlaps = [overlap_pct(ranges[band], ranges[band + 1]) for band in BANDS if band + 1 in ranges]
    top = power[f"band{max(BANDS):02d}_high"]

    print(f"f_low_ghz = {ranges[0][0]:.4f}")
    print(f"f_high_ghz = {ranges[max(BANDS)][1]:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    for band in BANDS:
        print(f"band_{band:02d}_low_ghz = {ranges[band][0]:.4f}")
        print(f"band_{band:02d}_high_ghz = {ranges[band][1]:.4f}")
        print(f"band_{band:02d}_kvco_ghz_per_v = {kvco[band]:.4f}")
    for band in list(BANDS)[:-1]:
        print(f"overlap_{band:02d}_{band + 1:02d}_pct = {overlaps[band]:.2f}")
    print(f"kvco_min_ghz_per_v = {min(kvco.values()):.4f}")
    print(f"kvco_max_ghz_per_v = {max(kvco.values()):.4f}")
    # the two dummy converters inside the ring draw what the I and Q converters draw
    print(f"ring_power_mw = {top['ring_mw'] - top['conv_mw']:.4f}")
    print(f"converter_power_mw = {top['conv_mw']:.4f}")
    print(f"drift_max_pct = {100 * max(abs(run['drift']) for run in power.values()):.4f}")
    print(f"bias_shift_max_uv = {1e6 * max(run['bias_shift_v'] for run in power.values()):.2f}")
    print(f"longer_runs = {longer}")
    print(f"retried_runs = {retried}")
    print(f"nudged_runs = {nudged}")
    print(f"spice_timepoints = {counts['timepoints']:.0f}")
    print(f"spice_iterations = {counts['iterations']:.0f}")
    print(f"spice_rejected_timepoints = {counts['rejected']:.0f}")
    print(f"spice_analysis_s = {counts['analysis_s']:.1f}")


# VCTRL STEP

STEP_BAND = 7
STEP_SIZE = 0.02            # V, centred on v_mid
STEP_AT = 3e-9
STEP_AFTER = 5e-9
STEP_STEPS_PER_CYCLE = 100


def cycle_frequencies(table):
    crossings = rising_crossings(table["time"], table["s1p"] - table["s1n"])
    periods = np.diff(crossings)
    return crossings[:-1], 1 / periods


def step_response(starts, frequencies, step_at):
    """Frequency before and after a step, the first cycle after it and the 63% settling time."""
    before = frequencies[(starts > step_at / 2) & (starts + 1 / frequencies < step_at)]
    after = frequencies[-8:]
    if len(before) < 4 or starts[-8] < step_at:
        raise spice.SimulationError("too few cycles around the vctrl step")
    first = frequencies[starts >= step_at][0]
    level = before.mean() + 0.632 * (after.mean() - before.mean())
    moved = np.where((starts >= step_at) & (np.sign(after.mean() - before.mean()) * (frequencies - level) >= 0))[0]
    if len(moved) == 0:
        raise spice.SimulationError("frequency did not settle after the vctrl step")
    return before.mean(), first, after.mean(), starts[moved[0]] - step_at


def report_step(corner, folder):
    vdd = corner["vdd"]
    low, high = vdd / 2 - STEP_SIZE / 2, vdd / 2 + STEP_SIZE / 2
    guess = (guess_ghz(STEP_BAND, False) + guess_ghz(STEP_BAND, True)) / 2 * 1e9
    source = f"vctl vctls 0 pwl(0 {low:.4f} {STEP_AT:.4e} {low:.4f} {STEP_AT + 20e-12:.4e} {high:.4f})"
    step = 1 / (STEP_STEPS_PER_CYCLE * (1 + GUESS_SPREAD) * guess)
    runs = [("step", STEP_BAND, None, STEP_AT + STEP_AFTER, step)]
    spice.run(ring_deck(vdd, runs, vctrl_source=source), "step", folder)
    table = spice.read_table(os.path.join(folder, "step.txt"), COLUMNS)
    before, first, after, settle = step_response(*cycle_frequencies(table), STEP_AT)
    print(f"step_band = {STEP_BAND}")
    print(f"step_kvco_ghz_per_v = {(after - before) / STEP_SIZE / 1e9:.4f}")
    print(f"step_kvco_first_cycle_ghz_per_v = {(first - before) / STEP_SIZE / 1e9:.4f}")
    print(f"step_settle_ps = {settle * 1e12:.1f}")


# LOCKED VCTRL

LOCK_TARGET_GHZ = 4.0
LOCK_TOLERANCE_GHZ = 0.001
LOCK_ITERATIONS = 8


def frequency_at(corner, folder, band, vctrl, tag):
    vdd = corner["vdd"]
    fstop, step = plan(band, vctrl > vdd / 2)
    run_with_retry(vdd, [(tag, band, vctrl, fstop, step)], folder, tag)
    table = spice.read_table(os.path.join(folder, f"{tag}.txt"), COLUMNS)
    return oscillation(table, vdd)["f_ghz"]


def report_lock(corner, folder, bands):
    vdd = corner["vdd"]
    for band in bands:
        points = []
        for index, vctrl in enumerate((vdd / 2 - 0.05, vdd / 2 + 0.05)):
            points.append((vctrl, frequency_at(corner, folder, band, vctrl, f"lock{band:02d}_{index}")))
        for index in range(2, LOCK_ITERATIONS + 2):
            (v0, f0), (v1, f1) = points[-2:]
            if abs(f1 - LOCK_TARGET_GHZ) < LOCK_TOLERANCE_GHZ:
                break
            if f1 == f0:
                raise spice.SimulationError(f"band {band}: no frequency change with vctrl")
            vctrl = v1 + (LOCK_TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0)
            if not 0.0 < vctrl < vdd:
                raise spice.SimulationError(f"band {band} does not reach {LOCK_TARGET_GHZ} GHz")
            points.append((vctrl, frequency_at(corner, folder, band, vctrl, f"lock{band:02d}_{index}")))
        vctrl, frequency = points[-1]
        if abs(frequency - LOCK_TARGET_GHZ) >= LOCK_TOLERANCE_GHZ:
            raise spice.SimulationError(f"band {band}: no vctrl for {LOCK_TARGET_GHZ} GHz")
        print(f"lock_band_{band:02d}_vctrl_v = {vctrl:.4f}")
        print(f"lock_band_{band:02d}_f_ghz = {frequency:.4f}")


# SETTLING CHECK

LONG_MEASURE_CYCLES = 40


def report_settling(corner, folder, band, end, cycles):
    """The bench's own run of one band end against a run of `cycles` cycles, in one deck."""
    vdd = corner["vdd"]
    high = end == "high"
    vctrl = vdd - WINDOW_EDGE if high else WINDOW_EDGE
    fstop, step = plan(band, high)
    long_stop = cycles / ((1 - GUESS_SPREAD) * guess_ghz(band, high) * 1e9)
    runs = [("short", band, vctrl, fstop, step), ("long", band, vctrl, long_stop, step)]
    run_with_retry(vdd, runs, folder, "settling")
    short = oscillation(spice.read_table(os.path.join(folder, "short.txt"), COLUMNS), vdd)
    table = spice.read_table(os.path.join(folder, "long.txt"), COLUMNS)

    crossings = rising_crossings(table["time"], table["s1p"] - table["s1n"])
    if len(crossings) < 2 * LONG_MEASURE_CYCLES:
        raise spice.SimulationError(f"{len(crossings)} cycles in the long run")
    final = LONG_MEASURE_CYCLES / (crossings[-1] - crossings[-1 - LONG_MEASURE_CYCLES])
    print(f"settling_band = {band}")
    print(f"settling_vctrl_v = {vctrl:.4f}")
    print(f"settling_long_cycles = {len(crossings) - 1}")
    print(f"settling_bench_ghz = {short['f_ghz']:.5f}")
    print(f"settling_long_ghz = {final / 1e9:.5f}")
    print(f"settling_error_pct = {100 * (short['f_ghz'] * 1e9 / final - 1):.4f}")
    print(f"settling_drift_pct = {100 * short['drift']:.4f}")
    for index, period in enumerate(np.diff(crossings)[:SETTLE_CYCLES + MEASURE_CYCLES + 2]):
        print(f"settling_cycle_{index:02d}_ppm = {1e6 * (1 / period / final - 1):.0f}")


def main(arguments):
    corner = spice.corner()
    folder = spice.work_dir()
    mode = arguments[0] if arguments else "bands"
    if mode == "bands":
        report_bands(corner, folder)
    elif mode == "step":
        report_step(corner, folder)
    elif mode == "lock":
        report_lock(corner, folder, [int(band) for band in arguments[1:]] or [STEP_BAND])
    elif mode == "settling" and len(arguments) == 4 and arguments[2] in ("low", "high"):
        report_settling(corner, folder, int(arguments[1]), arguments[2], int(arguments[3]))
    else:
        raise spice.SimulationError(f"unknown mode {' '.join(arguments)}; use bands, step, "
                                    "lock BAND... or settling BAND low|high CYCLES")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except spice.SimulationError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
