import os
import re

import numpy as np

from benches import blocks, measure, spice

NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 100e6
NOISE_POINTS_PER_DECADE = 10
SUM_TOLERANCE = 0.01        # device contributions against the total, in power
BLOCKS = {"xbias": "bias_gen", "xtune": "tune_vi", "xrep": "replica"}


def noise_sweep(output, source, name):
    """A .noise sweep with every device's contribution, written as a raw file of its spectra."""
    return [
        f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:.4g} {NOISE_STOP_HZ:.4g} 1",
        "setplot previous",
        f"write {name}.raw",
    ]


# BIAS NODES

def bias_deck(vdd, band, vctrl):
    """bias_gen, tune_vi and the replica at the locked band and vctrl, the stages' gates as load."""
    lines = [
        "noise: bias_gen, tune_vi and replica_bias at the locked band and vctrl",
        spice.netlist_includes().rstrip(),
        # at -40 C the off devices leave nodes undetermined without a shunt; 10 GOhm adds no noise
        # that shows next to the bias nodes' own
        ".options rshunt=1e10",
        "",
        *blocks.supply_and_bias(vdd),
        "",
        "* TUNING AND REPLICA",
        f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
        "xtune vctrl v_tune nbias vfine vdd vdd 0 tune_vi",
        "xrep vbp vswing nbias vfine b3 b2 b1 b0 vdd vdd 0 replica_bias",
    ]
    lines += [f"v{bit} {bit} 0 {level}" for bit, level in blocks.band_levels(band, vdd).items()]
    lines += [
        "",
        "* STAGE GATES",
        # Only the gates load these nodes in the ring, so drain, source and body sit on the rail.
        "ntails 0 nbias 0 0 nmos_lvt l=40n nfin=256",    # four stages of 64 tail-leg fins
        "nfines 0 vfine 0 0 nmos_lvt l=40n nfin=36",     # four fine legs of 9 fins
        "nloads vdd vbp vdd vdd pmos_lvt l=40n nfin=224",  # eight loads of 28 fins
        "cw_vbp vbp 0 {cwire}",
        "cw_vfine vfine 0 {cwire}",
        "",
        ".control",
        "set num_threads=1",
        # ngspice refuses .noise under KLU
        "option sparse",
    ]
    for node in ("nbias", "vswing", "vfine", "vbp"):
        lines += noise_sweep(f"v({node})", "vctl", f"noise_{node}")
    return blocks.finish(lines)


def device_spectra(path):
    """Frequency, the total output density squared, and each device's share of it (V^2/Hz)."""
    vectors = spice.read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError(f"{path}: no noise spectrum")
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    # a device's own total is the vector that its flicker part extends
    devices = {name[len("onoise_"):-len("_1overf")] for name in vectors
               if name.startswith("onoise_") and name.endswith("_1overf")}
    shares = {device: vectors[f"onoise_{device}"] ** 2 for device in devices}
    if not shares or not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise spice.SimulationError(f"{path}: empty or non-positive noise spectrum")
    summed = sum(shares.values())
    if np.max(np.abs(summed / total - 1)) > SUM_TOLERANCE:
        raise spice.SimulationError(f"{path}: device contributions do not add up to the total")
    return frequency, total, shares


def block_of(device):
    """Block that a device belongs to: n.xrep.nap is in the replica, a top-level device in the bench."""
    path = device.split(".")
    return BLOCKS.get(path[1], "bench") if len(path) > 2 else "bench"


def by_block(shares):
    grouped = {}
    for device, share in shares.items():
        block = block_of(device)
        grouped[block] = grouped.get(block, 0.0) + share
    return grouped


def loudest(frequency, shares, count=3):
    """Devices with the most noise from 10 kHz to 100 MHz, with their share of the total."""
    power = {device: float(np.trapezoid(share, frequency)) for device, share in shares.items()}
    total = sum(power.values())
    ranked = sorted(power.items(), key=lambda item: -item[1])[:count]
    return [(device, 100.0 * value / total) for device, value in ranked]


def bias_noise(corner, folder, band, vctrl):
    """Noise voltage density squared (V^2/Hz) that each VCO-side source puts on its node.

    nbias and vswing carry bias_gen alone. vfine carries tune_vi and what reaches it from
    bias_gen through v_tune and its nbias tail, so that path of nbias is counted twice, which
    errs high. vbp takes only the replica's own devices, since the gains of nbias, vswing and
    vfine include the replica's answer to them.
    """
    spice.run(bias_deck(corner["vdd"], band, vctrl), "noise_bias", folder)
    result = {}
    for node, source, owner in (("nbias", "nbias", None), ("vswing", "vswing", None),
                                ("vfine", "tune_vi", None), ("vbp", "replica", "replica")):
        frequency, total, shares = device_spectra(os.path.join(folder, f"noise_{node}.raw"))
        whole = np.trapezoid(total, frequency)
        blocks_pct = {block: 100 * np.trapezoid(share, frequency) / whole
                      for block, share in by_block(shares).items()}
        if owner:
            shares = {device: share for device, share in shares.items() if block_of(device) == owner}
            total = sum(shares.values())
        result[source] = {"node": node, "frequency_hz": frequency, "v2_hz": total,
                          "loudest": loudest(frequency, shares), "node_by_block_pct": blocks_pct}
    return result


# PUMP

def pump_noise_deck(vdd, vctrl):
    """bias_gen feeding the pump at N = 16 with up and down both on, vctrl forced.

    The meter's current comes out as a voltage of 1 V per A, since .noise reports voltages only.
    """
    lines = [
        "noise: pump output current at N = 16, up and down on",
        spice.netlist_includes().rstrip(),
        ".options rshunt=1e10",
        "",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",   # comparator diode
        "ntail 0 nbias 0 0 nmos_lvt l=40n nfin=80",   # the ring's tail mirrors
        "",
        "* BOTH SIDES ON, N = 16",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        f"vs1 s1 0 {vdd}",
        "vs0 s0 0 0",
        "xcp up upb dn dnb s1 s0 icp pout vdd 0 charge_pump",
        "vmeter pout vforce 0",
        f"vforce vforce 0 dc {vctrl:.5f} ac 1",
        "hsense isense 0 vmeter 1",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
    ] + noise_sweep("v(isense)", "vforce", "noise_pump")
    return blocks.finish(lines)


def white_and_flicker(frequency, density):
    """S(f) = white + flicker / f, fitted with every point weighted by its own size."""
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def pump_noise(corner, folder, vctrl, both_high_s):
    """Pump output current noise (A^2/Hz) as it reaches vctrl in lock.

    In lock the pump drives vctrl only while up and down are both high, and steers its current
    to the off-side buffer for the rest of the cycle. Its legs stay on, so their noise is cut
    into pulses of duty d. White noise, wide beside the reference, keeps d of its density;
    flicker, slow beside it, gives each pulse the same charge, and keeps d^2.
    """
    spice.run(pump_noise_deck(corner["vdd"], vctrl), "noise_pump", folder)
    frequency, total, shares = device_spectra(os.path.join(folder, "noise_pump.raw"))
    white, flicker = white_and_flicker(frequency, total)
    duty = both_high_s * blocks.F_REF
    return {"frequency_hz": frequency, "a2_hz_on": total, "white_a2_hz": white, "flicker_a2": flicker,
            "duty": duty, "a2_hz": duty * white + duty ** 2 * flicker / frequency,
            "loudest": loudest(frequency, shares)}


# GAINS TO FREQUENCY

# Each bias node gets a bench source in series between its driver and the ring, which steps by a
# few millivolts in turn. nbias and vswing are cut at the ring's ports; vbp and vfine are inside
# the ring, so a copy of circuits/ring.sp brings both sides of each out as ports.
PROBED_SWAPS = (
    (r"^\.subckt ring (.*)$", r".subckt ring_probed \1 vbp_drive vbp vfine_drive vfine"),
    (r"^(Xtune vctrl v_mid nbias) vfine ", r"\1 vfine_drive "),
    (r"^(Xrep) vbp ", r"\1 vbp_drive "),
    (r"^\.ends ring$", ".ends ring_probed"),
)
STEPS = (("nbias", 2e-3), ("vswing", 4e-3), ("vfine", 4e-3), ("vbp", 2e-3))   # node, full step (V)
GAIN_START = 1.5e-9         # the kick and the first cycles
GAIN_FIT = 2e-9             # cycles fitted on either side of a step
GAIN_SETTLE = 4e-9          # left out after a step; the replica lags near 1.2 ns at ss
GAIN_MAX_STEP = 2e-12
GAIN_EDGE = 20e-12


def probed_ring(folder):
    path = os.path.abspath(os.path.join("circuits", "ring.sp"))
    if not os.path.isfile(path):
        raise spice.SimulationError(f"missing level {path}")
    with open(path) as handle:
        text = handle.read()
    for pattern, replacement in PROBED_SWAPS:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"ring.sp: '{pattern}' matches {count} lines, not one")
    probed = os.path.join(folder, "ring_probed.sp")
    with open(probed, "w") as handle:
        handle.write(text)
    return probed


def step_times():
    return [GAIN_START + GAIN_FIT + index * (GAIN_SETTLE + GAIN_FIT) for index in range(len(STEPS))]


def gain_deck(corner, folder, band, vctrl):
    """The ring deck of the band runs with the series sources; one run steps them in turn."""
    stop = step_times()[-1] + GAIN_SETTLE + GAIN_FIT
    deck = blocks.ring_deck(corner["vdd"], [("gains", band, vctrl, stop, GAIN_MAX_STEP, blocks.RING_VECTORS)])
    sources = []
    for (node, size), at in zip(STEPS, step_times()):
        sources.append(f"vstep_{node} {node} {node}_drive pwl(0 {-size / 2:.4e} {at:.4e} {-size / 2:.4e} "
                       f"{at + GAIN_EDGE:.4e} {size / 2:.4e})")
    swaps = (
        (spice.circuit_include("ring"), f'.include "{probed_ring(folder)}"\n'),
        ("xbias en nbias icp vswing ", "xbias en nbias_drive icp vswing_drive "),
        (" vdd 0 ring\n", " vdd 0 vbp_drive vbp vfine_drive vfine ring_probed\n" + "\n".join(sources) + "\n"),
    )
    for old, new in swaps:
        if deck.count(old) != 1:
            raise spice.SimulationError(f"ring deck: '{old.strip()}' is not there once")
        deck = deck.replace(old, new)
    return deck


def frequency_over(edges, start, stop):
    inside = (edges >= start) & (edges < stop)
    if inside.sum() < 4:
        raise spice.SimulationError(f"{inside.sum()} ring edges from {start:.3g} to {stop:.3g} s")
    slope, _ = np.polyfit(edges[inside], np.arange(inside.sum(), dtype=float), 1)
    return slope


def step_gains(time, stage_p, stage_n):
    """Frequency change per volt of each step, from the cycles before it and after it settles."""
    try:
        edges = measure.crossings(time, stage_p - stage_n, 0.0)
    except ValueError as error:
        raise spice.SimulationError(f"gain run: {error}") from None
    gains = {}
    for (node, size), at in zip(STEPS, step_times()):
        before = frequency_over(edges, at - GAIN_FIT, at)
        after = frequency_over(edges, at + GAIN_SETTLE, at + GAIN_SETTLE + GAIN_FIT)
        gains[node] = (after - before) / size
    gains["f0_hz"] = frequency_over(edges, GAIN_START, GAIN_START + GAIN_FIT)
    return gains


def node_gains(corner, folder, band, vctrl):
    spice.run(gain_deck(corner, folder, band, vctrl), "noise_gains", folder)
    table = spice.read_table(os.path.join(folder, "gains.txt"), ["s1p", "s1n"])
    return step_gains(table["time"], table["s1p"], table["s1n"])
