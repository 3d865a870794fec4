import numpy as np

from model import loop as loop_model

F_LOW = 10e3
F_HIGH = 100e6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def grid(points=401, low=F_LOW, high=F_HIGH):
    return np.logspace(np.log10(low), np.log10(high), points)


def _density(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or (size is not None and array.size != size):
        raise ValueError(f"{name} is not a list of {size or 'some'} numbers")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} holds a value that is negative or not finite")
    return array


def on_grid(f, frequency, density):
    """A simulated density moved onto f, straight between its points on log-log axes."""
    frequency = _density(frequency, "frequency")
    density = _density(density, "density", frequency.size)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    if f[0] < frequency[0] * (1 - 1e-9) or f[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError("the density does not cover the grid")
    if np.any(density <= 0):
        raise ValueError("a density of zero cannot be interpolated on log axes")
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))


# FREE-RUNNING PHASE NOISE

def ring(f, white, flicker):
    """The ring's own S_phi(f) = a / f^2 + b / f^3."""
    return white / f ** 2 + flicker / f ** 3


def node(f, gain_hz_per_v, v2_hz):
    """A noise voltage on a node that moves the frequency by gain per volt: S_phi = (K / f)^2 S_v."""
    return (gain_hz_per_v / f) ** 2 * _density(v2_hz, "node density", np.size(f))


def filter_resistor(loop, f, temp_c):
    """Thermal noise of R on vctrl, across R, C1 and C2 in series, then through the replica pole."""
    s = 2j * np.pi * f
    divider = (1 / (s * loop.c2)) / (loop.r + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    replica = 1 / (1 + s / (2 * np.pi * loop.replica_pole))
    v2_hz = 4 * BOLTZMANN * (temp_c + KELVIN) * loop.r * np.abs(divider) ** 2
    return (loop.kvco / f) ** 2 * np.abs(replica) ** 2 * v2_hz


# LOOP SHAPING

def vco_side(free, gain):
    """A source at the oscillator, high-passed by the loop: S_phi / |1 + G|^2."""
    return _density(free, "free-running density", np.size(gain)) / np.abs(1 + gain) ** 2


def pump_open(a2_hz, gain, n, icp):
    """Pump noise current through Z(s) and Kvco/s alone: |G 2 pi N / Icp|^2 S_i."""
    return _density(a2_hz, "pump density", np.size(gain)) * np.abs(gain * 2 * np.pi * n / icp) ** 2


def pump_side(a2_hz, gain, n, icp):
    """Pump noise current low-passed by the loop: |G / (1 + G)|^2 (2 pi N / Icp)^2 S_i."""
    return pump_open(a2_hz, gain, n, icp) / np.abs(1 + gain) ** 2


# INTEGRATION

def integrate(f, density, low=F_LOW, high=F_HIGH):
    """Integral of a density over low to high, taken in log f on the points of f."""
    f = np.asarray(f, dtype=float)
    density = _density(density, "density", f.size)
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError("the grid does not cover the integration range")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside] * f[inside], np.log(f[inside])))


def jitter_s(f, density, f0):
    """rms jitter of the output edges: sqrt(integral of S_phi) / (2 pi f0)."""
    return np.sqrt(integrate(f, density)) / (2 * np.pi * f0)


def dbc_hz(s_phi):
    """L(f) = S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def estimate(loop, f, f0, free, pump_a2_hz=None):
    """Open and closed-loop S_phi of every source, the rms jitter and each source's share.

    free holds the free-running S_phi of the oscillator's sources; pump_a2_hz is the pump's
    noise current as it reaches vctrl in lock.
    """
    return shaped(f, loop_model.open_loop(loop, f), loop.n, loop.icp, f0, free, pump_a2_hz)


def shaped(f, gain, n, icp, f0, free, pump_a2_hz=None):
    """The same for any open loop G given at the points of f."""
    curves = {name: {"open": _density(s, name, np.size(f)), "closed": vco_side(s, gain)}
              for name, s in free.items()}
    if pump_a2_hz is not None:
        curves["pump"] = {"open": pump_open(pump_a2_hz, gain, n, icp),
                          "closed": pump_side(pump_a2_hz, gain, n, icp)}
    if not curves:
        raise ValueError("no noise source")
    total = sum(curve["closed"] for curve in curves.values())
    variance = {name: integrate(f, curve["closed"]) for name, curve in curves.items()}
    whole = sum(variance.values())
    return {
        "f_hz": f,
        "curves": curves,
        "total": total,
        "rj_s": jitter_s(f, total, f0),
        "share_pct": {name: 100 * value / whole for name, value in variance.items()},
        "rj_alone_s": {name: np.sqrt(value) / (2 * np.pi * f0) for name, value in variance.items()},
    }
