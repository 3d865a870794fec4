import os
import re

import numpy as np

from benches import measure, spice

F_REF = 250e6
T_REF = 1.0 / F_REF
WINDOW_EDGE = 0.22                  # V from either rail
DIVIDE_RATIOS = {12: (0, 0), 14: (0, 1), 16: (1, 0)}   # N: (s1, s0)
BANDS = range(16)
BAND_BITS = ("b3", "b2", "b1", "b0")


def finish(lines):
    return "\n".join(lines + ["echo deck_finished", ".endc", ".end", ""])


def band_levels(band, vdd):
    """Level of each band bit, MSB first."""
    return {bit: vdd if (band >> (3 - index)) & 1 else 0.0 for index, bit in enumerate(BAND_BITS)}


def supply_and_bias(vdd):
    """vdd, enable and bias_gen, with the pump's and the comparator's input diodes as its loads."""
    return [
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "ncp icp icp 0 0 nmos_lvt l=40n nfin=2",      # pump input diode
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",   # comparator diode
    ]


# CONVERTER LATCH
# Each converter's first stages bias themselves at their trip points, so at DC the latch after them
# has a metastable solution, and with clk_buf's latches behind it gmin stepping ends on a singular
# matrix at -40 C. The latches therefore start decided, cp high and cn low. They settle from the
# rails to their own levels within a few picoseconds, long before any edge is measured.
def latch_start(vdd, converters=("xconvi", "xconvq")):
    return ".ic " + " ".join(f"v({name}.cp)={vdd} v({name}.cn)=0" for name in converters)


# FILTER VALUES

def filter_values(netlist_path, rscale, cscale):
    """R, C1 and C2 of the loop filter, read from the netlist the bench was given."""
    with open(netlist_path) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+loop_filter\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError("no loop_filter in the netlist")
    values = {}
    for name, scale in (("rfilt", "rscale"), ("c1filt", "cscale")):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([0-9.]+)\s*([kpf]?)\s*\*\s*{scale}\s*\}}",
                          body.group(1), re.M | re.I)
        if not match:
            raise spice.SimulationError(f"loop_filter: no {name} = {{value*{scale}}} line")
        values[name] = float(match.group(1)) * {"k": 1e3, "p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2).lower()]
    ratio = re.search(r"^\.param\s+c2filt\s*=\s*\{\s*c1filt\s*/\s*([0-9.]+)\s*\}", body.group(1), re.M | re.I)
    if not ratio:
        raise spice.SimulationError("loop_filter: no c2filt = {c1filt/K} line")
    return {
        "r_nominal_ohm": values["rfilt"],
        "c1_nominal_f": values["c1filt"],
        "c2_ratio": float(ratio.group(1)),
        "r_ohm": values["rfilt"] * rscale,
        "c1_f": values["c1filt"] * cscale,
        "c2_f": values["c1filt"] * cscale / float(ratio.group(1)),
    }


# RING

# The ring runs from bias_gen, as in the loop, with the converters, buffers and divider buffers as
# load. Static band bits are driven straight; behind a resistance their femtosecond time constants
# stall the time step.
def ring_deck(vdd, runs, vctrl_source=None, method="trap", extra=()):
    """One session of ring runs; each run is (name, band, vctrl, stop time, step, saved vectors).

    extra holds further lines of the circuit, such as sources that kick a node.
    """
    lines = [
        "model: ring from bias_gen, with converters and buffers, vctrl forced",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("ring").rstrip(),
        "",
        *supply_and_bias(vdd),
        "",
        "* CONTROL",
        vctrl_source or f"vctl vctls 0 {WINDOW_EDGE}",
        "rctl vctls vctrl 100",
        "cpad vctrl 0 5f",
    ]
    lines += [f"v{bit} {bit} 0 0" for bit in BAND_BITS]
    lines += [
        "",
        "* RING AND LOADS",
        "xring vctrl v_tune nbias vswing b3 b2 b1 b0 vdd s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        "xconvi s1p s1n clki vdd 0 0 0 vdd vdd 0 dse",
        "xconvq s3p s3n clkq vdd 0 0 0 vdd vdd 0 dse",
        "xbufi clki outi outib vdd 0 clk_buf",
        "xbufq clkq outq outqb vdd 0 clk_buf",
        "couti outi 0 10f",
        "coutib outib 0 10f",
        "coutq outq 0 10f",
        "coutqb outqb 0 10f",
        "xdivbi clki divi vdd 0 div_buf",
        "xdivbq clkq divq vdd 0 div_buf",
        # the prescaler's clock gates, without its dynamic nodes, which stall the operating point
        "cdivi divi 0 0.5f",
        "cdivq divq 0 0.5f",
        "",
        "* START-UP",
        # A step through 1 fF puts about 30 mV on s1p in the first 20 ps.
        f"vkick kick 0 pulse(0 {vdd} 5p 15p 15p 1 2)",
        "ckickp kick s1p 1f",
        "ckickn vdd s1n 1f",
        latch_start(vdd),
        f".options klu rshunt=1e9 method={method}",
        *extra,
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, band, vctrl, stop, step, vectors in runs:
        lines += [f"alter v{bit} dc={level}" for bit, level in band_levels(band, vdd).items()]
        if vctrl is not None:
            lines.append(f"alter vctl dc={vctrl:.5f}")
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        if name.endswith("_counted"):
            lines.append("rusage all")
        lines += [f"wrdata {name}.txt {vectors}", "destroy all"]
    return finish(lines)


RING_VECTORS = "v(s1p) v(s1n)"
RING_SKIP_CYCLES = 2        # the kick's own crossing and a first cycle up to 2% off
RING_CYCLES = 2
RING_STEPS_PER_CYCLE = 50
RING_MAX_STEP = 3e-12       # larger steps stall on convergence with the converters in the deck
GUESS_SPREAD = 0.15         # the run covers a guess this far off
RING_RETRY_STEP_DIVISOR = 2


def guess_hz(band, vctrl, vdd):
    """The band plan at typical, within 10% at ss and ff; it only sizes a run."""
    low = 1.75e9 + 0.235e9 * band
    return low + (0.5e9 - 0.007e9 * band) * (vctrl - WINDOW_EDGE) / (vdd - 2 * WINDOW_EDGE)


def ring_plan(band, vctrl, vdd):
    guess = guess_hz(band, vctrl, vdd)
    stop = (RING_SKIP_CYCLES + RING_CYCLES + 1.5) / ((1 - GUESS_SPREAD) * guess)
    step = min(RING_MAX_STEP, 1 / (RING_STEPS_PER_CYCLE * (1 + GUESS_SPREAD) * guess))
    return stop, step


def ring_frequency(path):
    """Mean frequency over the last cycles of a run, from differential zero crossings of stage 1."""
    table = spice.read_table(path, ["s1p", "s1n"])
    try:
        edges = measure.crossings(table["time"], table["s1p"] - table["s1n"], 0.0)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if edges.size < RING_SKIP_CYCLES + RING_CYCLES + 1:
        raise spice.SimulationError(f"{path}: {edges.size} rising crossings, no steady oscillation")
    # The kick can add a crossing of its own, so the measured cycles are the last ones.
    window = edges[-(RING_CYCLES + 1):]
    periods = np.diff(window)
    if np.ptp(periods) > 0.005 * periods.mean():
        raise spice.SimulationError(f"{path}: period spread {np.ptp(periods) / periods.mean():.2%}")
    return (window.size - 1) / (window[-1] - window[0])


def long_enough(path):
    table = spice.read_table(path, ["s1p", "s1n"])
    try:
        edges = measure.crossings(table["time"], table["s1p"] - table["s1n"], 0.0)
    except ValueError:
        return False
    return edges.size >= RING_SKIP_CYCLES + RING_CYCLES + 1


def finished(folder, name, stop):
    path = os.path.join(folder, f"{name}.txt")
    if not os.path.isfile(path):
        return False
    try:
        time = np.loadtxt(path, ndmin=2)[:, 0]
    except ValueError:
        return False
    return len(time) > 1 and time[-1] >= 0.999 * stop


# At -40 C the operating point of some points fails to converge with either solver, while the
# same deck a millivolt away converges. Such a point is run again 1 mV above, then 1 mV below.
RING_NUDGES = (0.0, 1e-3, -1e-3)


def run_ring(vdd, runs, folder, name):
    """Run every point; returns the vctrl offset that each finished run needed.

    A point whose transient stops early is run again with gear and half the step, first at its
    own vctrl, then at the nudged ones. Only the last attempt must finish without an error.
    """
    for run in runs:
        path = os.path.join(folder, f"{run[0]}.txt")
        if os.path.exists(path):
            os.remove(path)
    try:
        spice.run(ring_deck(vdd, runs), name, folder)
    except spice.SimulationError:
        pass
    offsets = {run[0]: 0.0 for run in runs if finished(folder, run[0], run[3])}
    for attempt, nudge in enumerate(RING_NUDGES):
        again = [run[:2] + (run[2] + nudge,) + (run[3], run[4] / RING_RETRY_STEP_DIVISOR) + run[5:]
                 for run in runs if run[0] not in offsets]
        if not again:
            break
        try:
            spice.run(ring_deck(vdd, again, method="gear"), f"{name}_retry{attempt}", folder)
        except spice.SimulationError:
            if nudge == RING_NUDGES[-1]:
                raise
        offsets.update({run[0]: nudge for run in again if finished(folder, run[0], run[3])})
    missing = [run[0] for run in runs if run[0] not in offsets]
    if missing:
        raise spice.SimulationError(f"no complete ring transient for {', '.join(missing)}")
    return offsets


def band_points(vdd, v_mid):
    """Both window ends, v_mid and the two points halfway between."""
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return [low, 0.5 * (low + v_mid), v_mid, 0.5 * (v_mid + high), high]


# The other points of a band are sized from its measured centre along the plan's slope, which put
# every point of the committed parameter sets within 5.2% of its guess (ff).
MEASURED_SPREAD = 0.08


def ring_run(band, vctrl, vdd, index, centre_hz=None, centre_v=None):
    """One band point's run. The step always comes from the plan, so that it does not move with the
    guess; the length comes from the band's measured centre where there is one."""
    stop, step = ring_plan(band, vctrl, vdd)
    if centre_hz is not None:
        guess = centre_hz * guess_hz(band, vctrl, vdd) / guess_hz(band, centre_v, vdd)
        stop = (RING_SKIP_CYCLES + RING_CYCLES + 1.5) / ((1 - MEASURED_SPREAD) * guess)
    name = f"band{band:02d}_{index}" + ("_counted" if band == 8 and index == 2 else "")
    return (name, band, vctrl, stop, step, RING_VECTORS)


def complete_runs(vdd, runs, folder, name):
    """Run every point, and once more at twice the length a point that gave too few cycles.
    Returns each run's vctrl offset and the count of longer runs."""
    offsets = run_ring(vdd, runs, folder, name)
    short = [run for run in runs if not long_enough(os.path.join(folder, f"{run[0]}.txt"))]
    if short:
        longer = [run[:3] + (2 * run[3],) + run[4:] for run in short]
        offsets.update(run_ring(vdd, longer, folder, f"{name}_longer"))
    return offsets, len(short)


def band_table(corner, folder, v_mid):
    """Frequency of every band at five points across the window.

    A point run off its vctrl is brought back along the slope between its neighbours.
    """
    vdd = corner["vdd"]
    points = band_points(vdd, v_mid)
    centre = points.index(v_mid)
    centre_runs = [ring_run(band, v_mid, vdd, centre) for band in BANDS]
    offsets, longer = complete_runs(vdd, centre_runs, folder, "bands_centre")
    centre_hz = {band: ring_frequency(os.path.join(folder, f"{name}.txt")) for name, band, *_ in centre_runs}
    other_runs = [ring_run(band, vctrl, vdd, index, centre_hz[band], v_mid)
                  for band in BANDS for index, vctrl in enumerate(points) if index != centre]
    more_offsets, more_longer = complete_runs(vdd, other_runs, folder, "bands")
    offsets.update(more_offsets)
    runs = centre_runs + other_runs
    table = np.zeros((len(BANDS), len(points)))
    for name, band, vctrl, *_ in runs:
        table[band, points.index(vctrl)] = ring_frequency(os.path.join(folder, f"{name}.txt"))
    for name, band, vctrl, *_ in runs:
        if offsets[name]:
            index = points.index(vctrl)
            left, right = max(index - 1, 0), min(index + 1, len(points) - 1)
            slope = (table[band, right] - table[band, left]) / (points[right] - points[left])
            table[band, index] -= slope * offsets[name]
    nudged = sum(1 for offset in offsets.values() if offset)
    return {"vctrl_v": points, "band_hz": table.tolist(), "nudged_runs": nudged, "longer_runs": longer + more_longer}


# PUMP CURRENTS AND HOLD LEVELS

PUMP_SWEEP_STEP = 0.01      # V
PUMP_SWEEP_EDGE = 0.02      # V from either rail


def pump_deck(vdd):
    """bias_gen feeding the pump, vctrl forced; up alone and down alone at each N."""
    low, high = PUMP_SWEEP_EDGE, vdd - PUMP_SWEEP_EDGE
    lines = [
        "model: pump currents over vctrl and hold levels",
        spice.netlist_includes().rstrip(),
        "",
        "* SOLVER",
        # at -40 C the off devices leave nodes undetermined without a shunt (pump bench)
        ".options rshunt=1e10",
        "",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",   # comparator diode
        "ntail 0 nbias 0 0 nmos_lvt l=40n nfin=80",   # the ring's tail mirrors
        "",
        "* STATIC CONTROLS",
    ]
    for node in ("up", "upb", "dn", "dnb", "s1", "s0", "h1", "h0"):
        lines += [f"v{node} {node}_src 0 0", f"r{node} {node}_src {node} 1k"]
    lines += [
        "",
        "* PUMP AND FILTER",
        "xcp up upb dn dnb s1 s0 icp pout vdd 0 charge_pump",
        "xlf pout h1 h0 v_lo v_mid v_hi vdd 0 loop_filter",
        "vmeter pout vforce 0",
        f"vforce vforce 0 {vdd / 2}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        'echo "v_lo_v = $&v(v_lo)"',
        'echo "v_mid_v = $&v(v_mid)"',
        'echo "v_hi_v = $&v(v_hi)"',
    ]
    for n, (s1, s0) in DIVIDE_RATIOS.items():
        lines += [f"alter vs1 dc={vdd * s1}", f"alter vs0 dc={vdd * s0}"]
        for side, levels in (("up", (vdd, 0, 0, vdd)), ("down", (0, vdd, vdd, 0))):
            for node, level in zip(("up", "upb", "dn", "dnb"), levels):
                lines.append(f"alter v{node} dc={level}")
            lines += [
                f"dc vforce {low:.4f} {high + 1e-6:.4f} {PUMP_SWEEP_STEP}",
                f"wrdata pump_{side}_{n}.txt i(vmeter)",
                "destroy all",
            ]
    return finish(lines)


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise spice.SimulationError(f"no {name} in the log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise spice.SimulationError(f"{name} = {match.group(1)} is not a number") from None
    if not np.isfinite(value):
        raise spice.SimulationError(f"{name} is not finite")
    return value


def pump_and_levels(corner, folder):
    """Up and down currents (A, positive) over vctrl at N = 12, 14, 16, and the hold levels."""
    vdd = corner["vdd"]
    log = spice.run(pump_deck(vdd), "pump", folder)
    levels = {name: printed(log, f"{name}_v") for name in ("v_lo", "v_mid", "v_hi")}
    vctrl = None
    currents = {"up_a": {}, "down_a": {}}
    for n in DIVIDE_RATIOS:
        for side in ("up", "down"):
            table = spice.read_table(os.path.join(folder, f"pump_{side}_{n}.txt"), ["i"])
            if vctrl is None:
                vctrl = table["time"]
            elif table["time"].size != vctrl.size or np.any(np.abs(table["time"] - vctrl) > 1e-6):
                raise spice.SimulationError(f"pump sweep {side} {n} has other points")
            # ngspice counts the meter's current from pout to vforce: up pushes, down pulls
            current = table["i"] if side == "up" else -table["i"]
            currents[f"{side}_a"][str(n)] = current.tolist()
    return {"vctrl_v": vctrl.tolist(), **currents}, levels


# PFD RESET PULSE

PFD_PERIOD = 1e-9
PFD_STOP = 1.8e-9


def pfd_deck(vdd):
    """ref_buf into both PFD inputs with aligned edges; the pump at N = 16 on vctrl at v_mid."""
    lines = [
        "model: pfd both-high width at aligned edges",
        spice.netlist_includes().rstrip(),
        ".options method=trap abstol=1e-10",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vref refsrc 0 pulse(0 {vdd} 0.3n 20p 20p {PFD_PERIOD / 2 - 20e-12:.3e} {PFD_PERIOD:.3e})",
        "rref refsrc ref_in 1k",
        "xrefbuf ref_in ref vdd 0 ref_buf",
        f"vfb fbsrc 0 pulse(0 {vdd} 0.3n 20p 20p {PFD_PERIOD / 2 - 20e-12:.3e} {PFD_PERIOD:.3e})",
        "rfb fbsrc fb_in 1k",
        "xfbbuf fb_in fb vdd 0 ref_buf",
        "vhold hold 0 0",
        "xpfd ref fb hold hold up upb dn dnb vdd 0 pfd",
        "cwup up 0 {cwire}",
        "cwupb upb 0 {cwire}",
        "cwdn dn 0 {cwire}",
        "cwdnb dnb 0 {cwire}",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",
        "ntail 0 nbias 0 0 nmos_lvt l=40n nfin=80",
        f"vs1 s1 0 {vdd}",
        "vs0 s0 0 0",
        "xcp up upb dn dnb s1 s0 icp vctrl vdd 0 charge_pump",
        "vvctrl vctrl v_mid 0",
        ".control",
        "set num_threads=1",
        f"tran 1p {PFD_STOP:.3e} 0 1p",
        "rusage all",
        "wrdata pfd.txt v(up) v(dn)",
    ]
    return finish(lines)


def both_high(time, up, down, level, after):
    """Width of the first pulse after `after` during which up and down are both above level."""
    edges = {}
    for name, wave in (("up", up), ("down", down)):
        try:
            rises = measure.crossings(time, wave, level)
            falls = measure.crossings(time, wave, level, rising=False)
        except ValueError as error:
            raise spice.SimulationError(f"pfd {name}: {error}") from None
        rises = rises[rises > after]
        falls = falls[falls > after]
        if rises.size == 0 or falls.size == 0 or falls[0] < rises[0]:
            raise spice.SimulationError(f"pfd {name}: no pulse after {after:.3g} s")
        edges[name] = (rises[0], falls[0])
    width = min(edges["up"][1], edges["down"][1]) - max(edges["up"][0], edges["down"][0])
    if width <= 0:
        raise spice.SimulationError("pfd: up and down do not overlap")
    return width


def pfd_width(corner, folder):
    """Both-high width in the second cycle.

    The edges come every nanosecond to keep the run short; the pulse is over within 0.2 ns.
    """
    vdd = corner["vdd"]
    spice.run(pfd_deck(vdd), "pfd", folder)
    table = spice.read_table(os.path.join(folder, "pfd.txt"), ["up", "dn"])
    return both_high(table["time"], table["up"], table["dn"], vdd / 2, PFD_PERIOD)


# DIVIDER DELAY

DIV_INPUT_HZ = 4e9


def divider_deck(vdd):
    """div_buf driving tspc_div2 and div678 at N = 16 from a 4 GHz clock, a PFD flip-flop as load."""
    period = 1 / DIV_INPUT_HZ
    stop = (2 * 16 + 14) * period          # power-up, then two whole periods
    lines = [
        "model: divider delay at N = 16",
        spice.netlist_includes().rstrip(),
        ".options klu",
        f"vdd vdd 0 {vdd}",
        f"vs1 s1 0 {vdd}",
        "vs0 s0 0 0",
        f"vclk clk 0 pulse(0 {vdd} 0 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
        "rclk clk in 200",
        "cin in 0 0.5f",
        "xbuf in div vdd 0 div_buf",
        "xpre div half vdd 0 tspc_div2",
        "xcnt half s1 s0 fb vdd 0 div678",
        "chalf half 0 {cwire}",
        "cdiv div 0 {cwire}",
        "xpfd 0 vdd fb vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_L",
        # power-up state of the divider bench: on the loops that the lockup breaker leaves
        ".ic v(xpre.n1)=0 v(xpre.n2)=0 v(xpre.q3)={vdd} v(half)=0 v(xcnt.q0)={vdd}",
        "+ v(xcnt.q1)=0 v(xcnt.q2b)=0 v(xcnt.q2)={vdd} v(xcnt.q3)=0 v(fb)=0",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.4e} uic",
        "rusage all",
        "wrdata divider.txt v(in) v(div) v(half) v(fb)",
    ]
    return finish(lines)


def causal_delay(time, clock, buffered, half, fb, level, ratio, input_hz):
    """From the clock edge that makes the last fb rising edge to that edge.

    The prescaler toggles on div_buf's rising output, which the clock's falling edge drives,
    so the chain is found backwards: half's rising edge, div_buf's, then the clock's.
    """
    try:
        fb_edges = measure.crossings(time, fb, level)
        half_edges = measure.crossings(time, half, level)
        buffered_edges = measure.crossings(time, buffered, level)
        clock_edges = measure.crossings(time, clock, level, rising=False)
    except ValueError as error:
        raise spice.SimulationError(f"divider: {error}") from None
    if fb_edges.size < 3:
        raise spice.SimulationError(f"divider: {fb_edges.size} feedback edges")
    periods = np.diff(fb_edges[-3:]) * input_hz
    if np.any(np.abs(periods - ratio) > 0.01):
        raise spice.SimulationError(f"divider divides by {periods} and not {ratio}")
    edge = fb_edges[-1]
    half_edge = half_edges[half_edges < edge][-1]
    buffered_edge = buffered_edges[buffered_edges < half_edge][-1]
    clock_edge = clock_edges[clock_edges < buffered_edge][-1]
    delay = edge - clock_edge
    if not 0 < delay < ratio / input_hz:
        raise spice.SimulationError(f"divider delay {delay:.3e} s out of range")
    return delay


def divider_delay(corner, folder):
    vdd = corner["vdd"]
    spice.run(divider_deck(vdd), "divider", folder)
    table = spice.read_table(os.path.join(folder, "divider.txt"), ["in", "div", "half", "fb"])
    return causal_delay(table["time"], table["in"], table["div"], table["half"], table["fb"], vdd / 2,
                        16, DIV_INPUT_HZ)


# HOLD SETTLING

HOLD_CASES = (("low", "v_mid"), ("high", "v_mid"), ("high", "v_lo"), ("low", "v_hi"))
HOLD_CODES = {"v_mid": (0, 1), "v_lo": (1, 0), "v_hi": (1, 1)}
HOLD_AT = 2e-9
HOLD_STOP = 1.2e-6
HOLD_STEP = 1e-9
HOLD_WAIT_CYCLES = 64      # the search's wait after a hold change


def hold_deck(vdd, start, code):
    """bias_gen and the filter with C1 at a window end; the hold closes at HOLD_AT."""
    h1, h0 = code
    ramp = f"pwl(0 0 {HOLD_AT:.3e} 0 {HOLD_AT + 20e-12:.4e} {vdd})"
    lines = [
        "model: hold level settling from a window end",
        spice.netlist_includes().rstrip(),
        ".options rshunt=1e10 method=trap",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",
        "ntail 0 nbias 0 0 nmos_lvt l=40n nfin=80",
        "xtune vctrl v_tune nbias vfine vdd vdd 0 tune_vi",
        "vs1 s1 0 0",
        "vs0 s0 0 0",
        # the held PFD keeps the pump off
        f"vupb upb 0 {vdd}",
        f"vdnb dnb 0 {vdd}",
        "vup up 0 0",
        "vdn dn 0 0",
        "xcp up upb dn dnb s1 s0 icp vctrl vdd 0 charge_pump",
        f"vh1 h1_src 0 {ramp if h1 else 0}",
        "rh1 h1_src h1 1k",
        "ch1 h1 0 2f",
        f"vh0 h0_src 0 {ramp if h0 else 0}",
        "rh0 h0_src h0 1k",
        "ch0 h0 0 2f",
        "xlf vctrl h1 h0 v_lo v_mid v_hi vdd 0 loop_filter",
        f".ic v(vctrl)={start:.4f} v(xlf.zero)={start:.4f}",
        ".control",
        "set num_threads=1",
        f"tran {HOLD_STEP / 10:.3e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}",
        "rusage all",
        "wrdata hold.txt v(vctrl)",
    ]
    return finish(lines)


def settling(time, vctrl, start, target, wait):
    """Time to cover 63% of the way from start to target, and the share left after `wait`."""
    if start == target:
        raise spice.SimulationError("hold case with no way to go")
    remaining = (np.asarray(vctrl) - target) / (start - target)
    reached = np.flatnonzero((remaining < np.exp(-1)) & (time > 0))
    if reached.size == 0:
        raise spice.SimulationError(f"vctrl covers {1 - remaining[-1]:.0%} of its way in the run")
    return float(time[reached[0]]), float(np.interp(wait, time, remaining))


def hold_settling(corner, folder, levels):
    """The held vctrl's worst 63% time over the cases, and every case's share left after a wait."""
    vdd = corner["vdd"]
    ends = {"low": WINDOW_EDGE, "high": vdd - WINDOW_EDGE}
    cases = {}
    for end, level in HOLD_CASES:
        name = f"hold_{end}_{level}"
        spice.run(hold_deck(vdd, ends[end], HOLD_CODES[level]), name, folder)
        os.replace(os.path.join(folder, "hold.txt"), os.path.join(folder, f"{name}.txt"))
        table = spice.read_table(os.path.join(folder, f"{name}.txt"), ["vctrl"])
        try:
            tau, left = settling(table["time"] - HOLD_AT, table["vctrl"], ends[end], levels[level],
                                 HOLD_WAIT_CYCLES * T_REF)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{name}: {error}") from None
        cases[name] = {"tau_s": tau, "left_after_wait": left}
    worst = max(case["tau_s"] for case in cases.values())
    return worst, cases


# LOCAL GAIN AND REPLICA POLE

STEP_SIZE = 0.02            # V, centred on the locked vctrl
STEP_BEFORE_CYCLES = 6      # two skipped, four fitted
STEP_SETTLE = 4e-9          # left out after the step; the lag is near 1.2 ns at ss
STEP_AFTER_CYCLES = 6
STEP_STEPS_PER_CYCLE = 100
STEP_MAX_STEP = 2e-12


def step_fit(time, stage_p, stage_n, vctrl):
    """Local gain (Hz/V) and the lag of the frequency behind a vctrl step (s).

    The output phase before the step and long after it are straight lines; a first-order
    lag tau leaves the later line delta_f * (t_step + tau) behind the earlier one.
    """
    try:
        edges = measure.crossings(time, stage_p - stage_n, 0.0)
        moved = measure.crossings(time, vctrl - 0.5 * (vctrl[0] + vctrl[-1]), 0.0, rising=vctrl[-1] > vctrl[0])
    except ValueError as error:
        raise spice.SimulationError(f"vctrl step: {error}") from None
    t_step = moved[0]
    count = np.arange(edges.size, dtype=float)
    before = (count >= RING_SKIP_CYCLES) & (edges < t_step)
    after = edges > t_step + STEP_SETTLE
    if before.sum() < 3 or after.sum() < 3:
        raise spice.SimulationError(f"vctrl step: {before.sum()} cycles before and {after.sum()} after")
    f0, p0 = np.polyfit(edges[before], count[before], 1)
    f1, p1 = np.polyfit(edges[after], count[after], 1)
    v0 = np.mean(vctrl[time < t_step - 20e-12])
    v1 = np.mean(vctrl[time > t_step + STEP_SETTLE])
    lag = -(p1 - p0) / (f1 - f0) - t_step
    return {"kvco_hz_per_v": (f1 - f0) / (v1 - v0), "lag_s": lag, "f_before_hz": f0, "f_after_hz": f1,
            "vctrl_before_v": v0, "vctrl_after_v": v1}


def ring_step(corner, folder, band, centre, tag):
    vdd = corner["vdd"]
    low, high = centre - STEP_SIZE / 2, centre + STEP_SIZE / 2
    guess = guess_hz(band, centre, vdd)
    t_step = STEP_BEFORE_CYCLES / ((1 - GUESS_SPREAD) * guess)
    stop = t_step + STEP_SETTLE + (STEP_AFTER_CYCLES + 1) / ((1 - GUESS_SPREAD) * guess)
    step = min(STEP_MAX_STEP, 1 / (STEP_STEPS_PER_CYCLE * (1 + GUESS_SPREAD) * guess))
    source = (f"vctl vctls 0 pwl(0 {low:.5f} {t_step:.4e} {low:.5f} {t_step + 20e-12:.4e} {high:.5f})")
    runs = [(tag, band, None, stop, step, "v(s1p) v(s1n) v(vctrl)")]
    try:
        spice.run(ring_deck(vdd, runs, vctrl_source=source), tag, folder)
    except spice.SimulationError:
        # the same operating point trouble as the band runs; the step is relative, so 1 mV up is as good
        source = source.replace(f"{low:.5f}", f"{low + 1e-3:.5f}").replace(f"{high:.5f}", f"{high + 1e-3:.5f}")
        spice.run(ring_deck(vdd, runs, vctrl_source=source), f"{tag}_nudged", folder)
    table = spice.read_table(os.path.join(folder, f"{tag}.txt"), ["s1p", "s1n", "vctrl"])
    return step_fit(table["time"], table["s1p"], table["s1n"], table["vctrl"])
