import dataclasses
import os
import re
import resource
import sys

import numpy as np

from benches import blocks, measure, spice
from model import loop as loop_model

F_REF = 250e6
T_REF = 1.0 / F_REF
N = 16
F_TARGET = N * F_REF
EDGE = 20e-12
PHASE_ERROR = 50e-12
VCTRL_TOLERANCE = 2e-3
MEASURED_CYCLES = 32
BLOCK_CYCLES = 16

# Preset band for 4.0 GHz at each corner, from the whole-loop forced runs.
PRESET_BAND = {"tt": 8, "ss": 9, "ff": 7}
KVCO_GUESS = 2.0e9
BIAS_TOLERANCE = 1e-3       # V, largest move of a bias node between the fit and the settling run


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# RING FIT

RING_STEP = 2.5e-12         # s; larger steps stall on the converters' stiff outputs
RING_SKIP = 3.0e-9          # start-up of the ring, left out of every figure
RING_SPAN = 3.0e-9          # frequency window before the step and at the end of the run
STEP_SIZE = 0.02            # V, vctrl step for the replica pole
STEP_AT = RING_SKIP + RING_SPAN
STEP_SETTLE = 3.0e-9        # after the step, before the end window
MAX_FREQUENCY_DRIFT = 2e-4  # of the frequency, between the halves of a window
WINDOW_EDGE = 0.22          # V from either rail, the control window
FIT_RUNS = 5
BIAS_NODES = ("nbias", "vswing", "v_mid", "v_lo")


def ring_deck(corner, band, before, after, stop, name):
    """Forced-vctrl transient of the ring, converters, buffers and bias_gen, with a vctrl step."""
    vdd = corner["vdd"]
    lines = [
        "settle fit: ring with converters and buffers, bias_gen as its bias, vctrl forced",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("ring").rstrip(),
        "",
        "* SUPPLY AND BIAS",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        # the pump's input leg and the comparator bias load, as in the top level
        "Nicp icp icp 0 0 nmos_lvt l=40n nfin=4",
        "Ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",
        "",
        "* CONTROL",
        f"Vctl vctls 0 PWL(0 {before:.6f} {STEP_AT:.4e} {before:.6f} {STEP_AT + EDGE:.4e} {after:.6f})",
        "Rctl vctls vctrl 100",
        "Cpad vctrl 0 5f",
    ]
    for bit, value in zip(("b3", "b2", "b1", "b0"), bits(band, 4)):
        lines.append(f"V{bit} {bit} 0 {vdd * value}")
    lines += [
        "",
        "* RING AND LOADS",
        "Xring vctrl v_tune nbias vswing b3 b2 b1 b0 vdd s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        "Xconvi s1p s1n clki vdd 0 0 0 vdd vdd 0 dse",
        "Xconvq s3p s3n clkq vdd 0 0 0 vdd vdd 0 dse",
        "Xbufi clki outi outib vdd 0 clk_buf",
        "Xbufq clkq outq outqb vdd 0 clk_buf",
        "Couti outi 0 10f",
        "Coutib outib 0 10f",
        "Coutq outq 0 10f",
        "Coutqb outqb 0 10f",
        "Xdivbi clki divi vdd 0 div_buf",
        "Xdivbq clkq divq vdd 0 div_buf",
        # the prescaler's clock gates; its dynamic nodes stall the operating point
        "Cdivi divi 0 0.5f",
        "Cdivq divq 0 0.5f",
        *(f"Cw_{node} {node} 0 {{cwire}}" for node in ("nbias", "vswing", "v_lo", "v_mid", "v_hi", "v_tune", "icp", "icmp", "clki", "clkq")),
        "",
        "* START-UP",
        f"Vkick kick 0 PULSE(0 {vdd} 5p 15p 15p 1 2)",
        "Ckickp kick s1p 1f",
        "Ckickn vdd s1n 1f",
        blocks.latch_start(vdd),
        # same rshunt as the settling deck, so that both solve one bias
        ".options method=trap klu rshunt=1e9",
        "",
        ".control",
        "set num_threads=1",
        f"tran {RING_STEP:.3e} {stop:.4e} 0 {RING_STEP:.3e}",
        "rusage all",
        f"wrdata {name}.txt v(s1p) v(s1n) v(nbias) v(vswing) v(v_mid) v(v_lo)",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_edges(table):
    return measure.crossings(table["time"], table["s1p"] - table["s1n"], 0.0)


def window_phase(edges, start, stop):
    """Frequency and phase line (cycles = frequency * t + offset) of the edges in a window."""
    edges = np.asarray(edges, dtype=float)
    inside = np.flatnonzero((edges >= start) & (edges <= stop))
    if inside.size < 8:
        raise spice.SimulationError(f"{inside.size} ring cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    times = edges[inside]
    frequency, offset = np.polyfit(times, inside.astype(float), 1)
    half = inside.size // 2
    first = np.polyfit(times[:half], inside[:half].astype(float), 1)[0]
    second = np.polyfit(times[half:], inside[half:].astype(float), 1)[0]
    if abs(second - first) > MAX_FREQUENCY_DRIFT * frequency:
        raise spice.SimulationError(f"ring frequency drifts {abs(second - first) / 1e6:.2f} MHz "
                                    f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return frequency, offset


def step_lag(edges, step_at, stop):
    """Frequencies before and after a vctrl step, and the lag of a first-order response.

    A first-order lag of tau falls behind an ideal frequency step by (after - before) * tau
    cycles, so the lag is read from where the phase line after the step meets the one before.
    """
    before, before_offset = window_phase(edges, RING_SKIP, step_at)
    after, after_offset = window_phase(edges, stop - RING_SPAN, stop)
    if abs(after - before) < 1e-4 * before:
        raise spice.SimulationError("the vctrl step did not move the ring frequency")
    shortfall = (before - after) * step_at + before_offset - after_offset
    return before, after, shortfall / (after - before)


def ring_run(corner, folder, band, vctrl, tag, step=0.0):
    """Frequency at vctrl; with a step also the frequency after it and the replica lag."""
    stop = STEP_AT + (STEP_SETTLE + RING_SPAN if step else 0.0)
    path = os.path.join(folder, f"{tag}.txt")
    spice.run(ring_deck(corner, band, vctrl, vctrl + step, stop, tag), tag, folder)
    table = spice.read_table(path, ["s1p", "s1n"] + list(BIAS_NODES))
    edges = ring_edges(table)
    result = {"bias": {node: table[node][0] for node in BIAS_NODES}}
    if step:
        before, after, lag = step_lag(edges, STEP_AT + EDGE / 2, stop)
        result["points"] = [(vctrl, before), (vctrl + step, after)]
        result["lag"] = lag
    else:
        result["points"] = [(vctrl, window_phase(edges, RING_SKIP, stop)[0])]
    return result


def fit_ring(corner, folder):
    """Band, vctrl for 4.0 GHz, gain and replica lag from forced-vctrl runs of the ring."""
    vdd = corner["vdd"]
    v_mid = vdd / 2
    band = PRESET_BAND[corner["name"]]
    runs = 0
    for _ in range(3):
        middle = ring_run(corner, folder, band, v_mid, f"ring_band{band}")
        runs += 1
        guess = v_mid + (F_TARGET - middle["points"][0][1]) / KVCO_GUESS
        if WINDOW_EDGE < guess < vdd - WINDOW_EDGE:
            break
        band += 1 if guess > v_mid else -1
        if not 0 <= band <= 15:
            raise spice.SimulationError("no band reaches 4.0 GHz inside the control window")
    else:
        raise spice.SimulationError("no band puts 4.0 GHz inside the control window")

    # the step starts near the locking point, so the replica lag is taken there
    stepped = ring_run(corner, folder, band, guess, "ring_step", STEP_SIZE)
    runs += 1
    points = middle["points"] + stepped["points"]
    for index in range(FIT_RUNS):
        preset, kvco = curve_root(points)
        if min(abs(v - preset) for v, _ in points) < VCTRL_TOLERANCE / 4:
            break
        points += ring_run(corner, folder, band, preset, f"ring_fit{index}")["points"]
        runs += 1
    else:
        raise spice.SimulationError(f"vctrl for 4.0 GHz not found within {VCTRL_TOLERANCE / 4 * 1e3:.1f} mV")
    return {
        "band": band,
        "vctrl": preset,
        "kvco": kvco,
        "lag": stepped["lag"],
        "points": points,
        "nearest_mv": min(abs(v - preset) for v, _ in points) * 1e3,
        "bias": stepped["bias"],
        "runs": runs,
    }


def curve_root(points):
    """vctrl for 4.0 GHz and the gain there, on a parabola through the three nearest points."""
    nearest = sorted(points, key=lambda point: abs(point[1] - F_TARGET))[:3]
    v, f = np.array(nearest).T
    if len(nearest) < 3 or np.ptp(v) < 1e-4:
        slope, offset = np.polyfit(v, f, 1)
        curve = np.array([0.0, slope, offset])
    else:
        curve = np.polyfit(v, f, 2)
    roots = np.roots(curve - [0.0, 0.0, F_TARGET])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise spice.SimulationError("the fitted tuning curve does not reach 4.0 GHz")
    root = roots[np.argmin(np.abs(roots - v[np.argmin(np.abs(f - F_TARGET))]))]
    gain = np.polyval(np.polyder(curve), root)
    if gain <= 0:
        raise spice.SimulationError(f"oscillator gain {gain:.3g} Hz/V is not positive at {root:.4f} V")
    return float(root), float(gain)


# DIVIDER DELAY

DIVIDER_STEP = 1e-12        # s; at 2 ps the step collapsed at an input edge in the div bench
DIVIDER_PERIODS = 3         # feedback periods; the first two leave the power-up state
# Power-up state of the div bench: counter state 1010, which only the lockup breaker leaves.
DIVIDER_STATE = {
    "xpre.n1": 0, "xpre.n2": 0, "xpre.q3": 1, "half": 0, "xcnt.q0": 1, "xcnt.q1": 0, "xcnt.q2b": 0,
    "xcnt.q2": 1, "xcnt.q3": 0, "fb": 0, "xcnt.xflop0.s": 0, "xcnt.xflop0.m": 1, "xcnt.xflop0.mb": 0,
    "xcnt.xflop1.s": 1, "xcnt.xflop1.m": 1, "xcnt.xflop1.mb": 0, "xcnt.xflop2.s": 1, "xcnt.xflop2.m": 1,
    "xcnt.xflop2.mb": 0, "xcnt.xflop3.s": 1, "xcnt.xflop3.m": 1, "xcnt.xflop3.mb": 0,
    "xcnt.xflopfb.s": 1, "xcnt.xflopfb.m": 0, "xcnt.xflopfb.mb": 1,
}


def divider_deck(corner, stop):
    vdd = corner["vdd"]
    period = 1.0 / F_TARGET
    state = " ".join(f"v(xdiv.{node})={vdd * level}" for node, level in DIVIDER_STATE.items())
    return "\n".join([
        "settle fit: tspc_div2 and div678 dividing by 16 at 4.0 GHz",
        spice.netlist_includes().rstrip(),
        spice.circuit_include("divider").rstrip(),
        f"Vdd vdd 0 {vdd}",
        f"Vs1 s1 0 {vdd}",
        "Vs0 s0 0 0",
        # the converter's output through a source resistance, into the divider's own buffer
        f"Vclk clk_src 0 PULSE(0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "Rclk clk_src clk 200",
        "Cclk clk 0 1f",
        "Xbuf clk in vdd 0 div_buf",
        "Xdiv in s1 s0 fb vdd 0 divider",
        "Xload 0 vdd fb vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_L",
        "Cw_fb fb 0 {cwire}",
        "Cw_in in 0 {cwire}",
        f".ic {state}",
        ".options method=trap klu rshunt=1e9",
        ".control",
        "set num_threads=1",
        f"tran {DIVIDER_STEP:.1e} {stop:.4e} 0 {DIVIDER_STEP:.1e} uic",
        "rusage all",
        "wrdata divider.txt v(in) v(xdiv.half) v(fb)",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ])


def divider_delay(corner, folder):
    """Time from a rising edge at the divider's input to the feedback edge it causes."""
    stop = (DIVIDER_PERIODS * N + 4) / F_TARGET
    spice.run(divider_deck(corner, stop), "divider", folder)
    table = spice.read_table(os.path.join(folder, "divider.txt"), ["in", "half", "fb"])
    level = corner["vdd"] / 2
    return causal_delay(*(measure.crossings(table["time"], table[name], level) for name in ("in", "half", "fb")))


def causal_delay(clock, half, fb):
    """Delay from the input edge that causes the last feedback edge, found backwards through half."""
    fb = np.asarray(fb, dtype=float)
    if fb.size < 4 or not np.allclose(np.diff(fb[-3:]), N / F_TARGET, rtol=0.01, atol=0.0):
        raise spice.SimulationError(f"the divider gave {fb.size} feedback edges, not a steady divide by {N}")
    half = np.asarray(half, dtype=float)
    clock = np.asarray(clock, dtype=float)
    half_before = half[half < fb[-1]]
    if half_before.size == 0:
        raise spice.SimulationError("no prescaler edge before the feedback edge")
    clock_before = clock[clock < half_before[-1]]
    if clock_before.size == 0:
        raise spice.SimulationError("no input edge before the prescaler edge")
    return float(fb[-1] - clock_before[-1])


# SETTLING RUN

RELEASE = 0.5e-9            # PFD hold ends
FIRST_EDGE = 1.0e-9         # first reference edge at the pad
FEEDBACK_SOURCE = 200       # Ohm, as the reference's source
FEEDBACK_SHARPNESS = 70     # tanh gain that gives 20 ps feedback edges
SETTLE_STEP = 100e-12       # s, largest step; the truncation error sets it near the edges
PRERUN_CYCLES = 1
SAVED = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.zero)"] + [f"v({node})" for node in BIAS_NODES]

# Bench stand-in for the ring and dividers in the settling run only; it is never part of the IP.
# It makes the feedback edges alone, so the time step can grow between reference edges. The
# output phase is integrated on a 1 nF node in cycles, vctrl reaches it through the replica
# lag, and the divider delay is taken off the phase at the present frequency.
STAND_IN = """
.subckt settle_stand_in vctrl fb vdd vss f0=4e9 v0=0.35 kvco=2e9 lag=0.5n delay=50p phase0=0 n=16
+ sharpness=70 rout=200
* integration starts after the operating point, which must not see the integrator
Vrun run vss PWL(0 0 1p 1)
Esense sense vss vctrl vss 1
Rlag sense lag {lag/1p}
Clag lag vss 1p
Bph vss ph i = 1n*{kvco}*(v(lag)-{v0})*v(run)
Cph ph vss 1n
Rph ph vss 1e12
Bfb cfb vss v = v(vdd)/2*(1+tanh({sharpness}*sin(6.283185307*({f0}*time+v(ph)
+ -({f0}+{kvco}*(v(lag)-{v0}))*{delay}+{phase0})/{n})))
Rfb cfb fb {rout}
.ends settle_stand_in
"""


def settle_deck(corner, fit, phase0, cycles, tstop, raw, extra=()):
    vdd = corner["vdd"]
    lines = [
        "settle: stand-in oscillator and dividers around the transistor PFD, pump, filter and bias",
        spice.netlist_includes().rstrip(),
        STAND_IN,
        "* SUPPLY AND CONTROLS",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        f"Vds1 ds1 0 {vdd}",
        "Vds0 ds0 0 0",
        "Vopen open 0 0",
        # The PFD is held by its own hold pin until release. The filter's hold switches stay open,
        # so the preset on C1 reaches no bias node in the operating point.
        f"Vpfdh pfdh_src 0 PWL(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)",
        "Rpfdh pfdh_src pfdh 1k",
        "Cpad_pfdh pfdh 0 5f",
        "",
        "* REFERENCE",
        f"Vref ref_src 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{T_REF / 2 - EDGE:.4e} {T_REF:.4e} {cycles + 1})",
        "Rref ref_src ref_in 200",
        "Cpad_ref ref_in 0 5f",
        "",
        "* TRANSISTOR PFD, PUMP, FILTER AND BIAS",
        "Xref ref_in ref vdd 0 ref_buf",
        "Xpfd ref fb open pfdh up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb ds1 ds0 icp vctrl vdd 0 charge_pump",
        "Xlf vctrl open open v_lo v_mid v_hi vdd 0 loop_filter",
        "Xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "Ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",
        # tune_vi is the oscillator's load on vctrl
        "Xtune vctrl v_tune nbias vfine vdd vdd 0 tune_vi",
        "",
        "* OSCILLATOR AND DIVIDERS",
        f"Xosc vctrl fb vdd 0 settle_stand_in f0={F_TARGET:.6e} v0={fit['vctrl']:.6f} kvco={fit['kvco']:.6e} "
        f"lag={fit['lag']:.4e} delay={fit['divider_delay']:.4e} phase0={phase0:.9f} n={N} "
        f"sharpness={FEEDBACK_SHARPNESS} rout={FEEDBACK_SOURCE}",
        "Cload_fb fb 0 1f",
        f".ic v(xlf.zero)={fit['vctrl']:.6f}",
        "",
        "* WIRE LOAD",
    ]
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in
              ("ref", "up", "upb", "dn", "dnb", "icp", "vctrl", "v_lo", "v_mid", "v_hi", "v_tune", "nbias", "vswing",
               "icmp", "fb")]
    lines += [
        # With the default chgtol of 10 fC, steps of 5 ps and more crossed the PFD's 5 ps edges and
        # runs stopped on a time step too small. At 0.01 fC the femtofarad nodes count in the
        # truncation error, so the edges set the step and it grows between them.
        # Floating inner nodes need rshunt.
        ".options method=trap klu rshunt=1e9 chgtol=1e-17",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(SAVED)}",
        f"tran 0.5p {tstop:.6e} 0 {SETTLE_STEP:.3e}",
        "rusage all",
        f"write {raw} {' '.join(SAVED)}",
        *extra,
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


FILTER_VALUES = ("@r.xlf.rz[resistance]", "@c.xlf.c1[capacitance]", "@c.xlf.c2[capacitance]")


def edges_and_errors(waves, level):
    ref = measure.crossings(waves["time"], waves["v(ref)"], level)
    fb = measure.crossings(waves["time"], waves["v(fb)"], level)
    return measure.phase_errors(ref, fb)


def prerun(corner, folder, fit):
    """First edges of the settling deck: the phase that puts the reference 50 ps ahead, and the filter."""
    vdd = corner["vdd"]
    guess = (FIRST_EDGE + PHASE_ERROR) * F_TARGET
    phase0 = N * np.ceil(guess / N) - guess + fit["divider_delay"] * F_TARGET
    raw = os.path.join(folder, "prerun.raw")
    tstop = FIRST_EDGE + (PRERUN_CYCLES + 0.5) * T_REF
    extra = [f"print {' '.join(FILTER_VALUES)}"]
    log = spice.run(settle_deck(corner, fit, phase0, PRERUN_CYCLES, tstop, raw, extra), "prerun", folder)
    waves = spice.read_raw(raw)
    ref_times, errors = edges_and_errors(waves, vdd / 2)
    phase0 += (errors[0] - PHASE_ERROR) * F_TARGET
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(@[^\s=]+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in FILTER_VALUES if name not in values]
    if missing:
        raise spice.SimulationError(f"prerun: {', '.join(missing)} not printed")
    r, c1, c2 = (values[name] for name in FILTER_VALUES)
    release = np.interp(ref_times[0], waves["time"], waves["v(vctrl)"])
    return phase0, (r, c1, c2), release


def run_settle(corner, folder):
    fit = fit_ring(corner, folder)
    fit["divider_delay"] = divider_delay(corner, folder)
    phase0, (r, c1, c2), release_vctrl = prerun(corner, folder, fit)

    loop = dataclasses.replace(
        loop_model.design(N, corner["rscale"], corner["cscale"], kvco=fit["kvco"]),
        r=r, c1=c1, c2=c2, replica_pole=1.0 / (2 * np.pi * fit["lag"]))
    settle = loop_model.settle_cycles(loop, PHASE_ERROR, VCTRL_TOLERANCE)
    cycles = settle + MEASURED_CYCLES
    raw = os.path.join(folder, "settle.raw")
    tstop = FIRST_EDGE + (cycles + 0.5) * T_REF
    spice.run(settle_deck(corner, fit, phase0, cycles, tstop, raw), "settle", folder)
    waves = spice.read_raw(raw)
    ref_times, errors = edges_and_errors(waves, corner["vdd"] / 2)
    if errors.size < cycles:
        raise spice.SimulationError(f"{errors.size} paired edges for {cycles} reference cycles")
    phase_ps, drift_ps = measure.settle_figures(errors, MEASURED_CYCLES, BLOCK_CYCLES)
    bias_shift = max(abs(waves[f"v({node})"][0] - fit["bias"][node]) for node in BIAS_NODES)
    if bias_shift > BIAS_TOLERANCE:
        raise spice.SimulationError(f"the settling run starts with its bias {bias_shift * 1e3:.2f} mV "
                                    "away from the fitted ring's")

    print(f"band = {fit['band']}")
    print(f"ring_runs = {fit['runs']}")
    for index, (vctrl, frequency) in enumerate(fit["points"]):
        print(f"fit_point_{index}_vctrl_v = {vctrl:.5f}")
        print(f"fit_point_{index}_ghz = {frequency / 1e9:.5f}")
    print(f"vctrl_preset_v = {fit['vctrl']:.5f}")
    print(f"preset_from_nearest_run_mv = {fit['nearest_mv']:.3f}")
    print(f"f0_ghz = {F_TARGET / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {fit['kvco'] / 1e9:.4f}")
    print(f"replica_lag_ps = {fit['lag'] * 1e12:.1f}")
    print(f"replica_pole_mhz = {loop.replica_pole / 1e6:.1f}")
    print(f"divider_delay_ps = {fit['divider_delay'] * 1e12:.2f}")
    print(f"filter_r_kohm = {r / 1e3:.4g}")
    print(f"filter_c1_pf = {c1 * 1e12:.4g}")
    print(f"filter_c2_pf = {c2 * 1e12:.4g}")
    print(f"model_bandwidth_mhz = {loop_model.closed_loop_bandwidth(loop) / 1e6:.2f}")
    print(f"model_phase_margin_deg = {loop_model.phase_margin_deg(loop):.1f}")
    print(f"bias_shift_mv = {bias_shift * 1e3:.4f}")
    print(f"vctrl_release_error_mv = {(release_vctrl - fit['vctrl']) * 1e3:.4f}")
    print(f"initial_phase_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"run_cycles = {cycles}")
    print(f"vctrl_end_v = {waves['v(vctrl)'][-1]:.5f}")
    print(f"static_phase_ps = {np.mean(errors[-MEASURED_CYCLES:]) * 1e12:.3f}")
    print(f"phase_ps = {phase_ps:.3f}")
    print(f"drift_ps = {abs(drift_ps):.3f}")


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        run_settle(corner, folder)
    except (spice.SimulationError, ValueError) as failure:
        print(f"settle bench failed: {failure}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
