from typing import NamedTuple

import numpy as np

PS = 1e12


class SettleFigures(NamedTuple):
    phase_ps: float
    drift_ps: float


# INPUT CHECKS

def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list of numbers")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _increasing(values, name, minimum=1):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _whole(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}")
    return int(value)


# EDGES

def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated between samples."""
    time = _increasing(time, "time", 2)
    value = _series(value, "value", 2)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    level = _number(level, "level")

    below = value < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g} in the record")

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """Pairs each reference edge with the feedback edge within half a period.

    Returns (ref_times, errors) with errors = t_fb - t_ref in seconds, positive
    when the feedback lags.
    """
    ref = _increasing(ref_edges, "ref_edges", 2)
    fb = _increasing(fb_edges, "fb_edges", 2)

    spacing = np.diff(ref)
    period = np.median(spacing)
    if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
        raise ValueError("reference edges are not evenly spaced (an edge is missing or extra)")

    # candidates strictly inside (t_ref - T/2, t_ref + T/2)
    first = np.searchsorted(fb, ref - period / 2, side="right")
    after = np.searchsorted(fb, ref + period / 2, side="left")
    found = after - first
    if np.any(found > 1):
        where = ref[np.argmax(found > 1)]
        raise ValueError(f"two feedback edges within half a period of the reference edge at {where:.6g} s")

    paired = np.flatnonzero(found == 1)
    if paired.size < 2:
        raise ValueError(f"{paired.size} reference edges have a feedback partner, at least 2 are needed")
    inner = np.arange(paired[0], paired[-1] + 1)
    if paired.size != inner.size:
        lonely = ref[np.setdiff1d(inner, paired)[0]]
        raise ValueError(f"the reference edge at {lonely:.6g} s has no feedback edge")

    # a skipped or shared feedback edge breaks the one-to-one order
    partner = first[paired]
    if np.any(np.diff(partner) != 1):
        raise ValueError("feedback edges do not pair one to one with reference edges")

    return ref[paired], fb[partner] - ref[paired]


# SETTLING

def settle_figures(errors, measured=32, block=16):
    """Largest |error| over the last `measured` cycles and the change of the mean
    between the last two blocks (later minus earlier), both in ps."""
    measured = _whole(measured, "measured")
    block = _whole(block, "block")
    errors = _series(errors, "errors", max(measured, 2 * block))

    phase = np.max(np.abs(errors[-measured:]))
    drift = np.mean(errors[-block:]) - np.mean(errors[-2 * block:-block])
    return SettleFigures(phase_ps=float(phase * PS), drift_ps=float(drift * PS))


def correction_sign(errors_before, errors_after, step):
    """+1 when the loop corrects a reference phase step, -1 when it does not.

    Errors are t_fb - t_ref, so moving the reference edge later by step first
    lowers the error by step, and a correcting loop then delays its feedback
    until the error climbs back toward its pre-step mean.
    """
    before = _series(errors_before, "errors_before", 2)
    after = _series(errors_after, "errors_after", 2)
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step is zero")

    # The step must show in the first error after it, or the split or the sign
    # of step is wrong and no direction can be judged.
    start = np.mean(before)
    jump = (after[0] - start) / -step
    if jump < 0.5:
        raise ValueError(f"the first error after the step moved {jump:.2f} of the step, not about 1")

    uncorrected = start - step
    recovered = (np.mean(after[after.size // 2:]) - uncorrected) / step
    return 1 if recovered > 0.1 else -1


# EDGE JITTER AND SPUR

def deterministic_jitter(edges, edges_per_period=16):
    """Peak-to-peak of the edge deviation folded over one reference period, in ps."""
    slots = _whole(edges_per_period, "edges_per_period", 2)
    edges = _increasing(edges, "edges", 2 * slots)
    if edges.size % slots:
        raise ValueError(f"{edges.size} edges are not a whole number of periods of {slots}")

    # Fit the line together with the slot pattern, because a plain line fit
    # takes part of the pattern as slope and skews the fold on short records.
    index = np.arange(edges.size)
    design = np.zeros((edges.size, slots + 1))
    design[:, 0] = index - index.mean()
    design[index, 1 + index % slots] = 1.0
    solution = np.linalg.lstsq(design, (edges - edges[0]) * PS, rcond=None)[0]

    residual = (edges - edges[0]) * PS - solution[0] * design[:, 0]
    means = residual.reshape(-1, slots).mean(axis=0)
    return float(means.max() - means.min())


def spur_dbc(edges, f_ref):
    """Reference sideband of a clock from its edge times, in dBc."""
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    edges = _increasing(edges, "edges", 4)

    index = np.arange(edges.size)
    period = np.polyfit(index, edges, 1)[0]
    per_reference = 1.0 / (f_ref * period)
    if per_reference < 2:
        raise ValueError("the clock has fewer than 2 edges per reference period")
    # The slope of a short record carries some of the tone, so the period
    # count is rounded with half an edge to spare.
    whole = int(np.floor((edges.size + 0.5) / per_reference))
    if whole < 2:
        raise ValueError(f"the edges span {edges.size / per_reference:.2f} reference periods, at least 2 are needed")

    # window of whole reference periods from the first edge
    count = min(int(round(whole * per_reference)), edges.size)
    index = index[:count]
    times = (edges[:count] - edges[0]) * PS

    # Fit line and reference tone together. On whole periods this is the DFT
    # bin at f_ref, corrected for the part of the tone a plain line fit absorbs.
    omega = 2 * np.pi * f_ref * period
    design = np.column_stack([np.ones(count), index - index.mean(),
                              np.cos(omega * index), np.sin(omega * index)])
    solution = np.linalg.lstsq(design, times, rcond=None)[0]

    deviation = 2 * np.pi * np.hypot(solution[2], solution[3]) / solution[1]
    return float(20 * np.log10(deviation / 2))


# COUNT

def count_error(out_edges, ref_edges, n):
    """Largest |edges per reference period - n| inside the output record."""
    n = _whole(n, "n")
    out = _increasing(out_edges, "out_edges", 2)
    ref = _increasing(ref_edges, "ref_edges", 2)

    # Move every window boundary to half an output period from the mean edge
    # phase, so that an edge sitting on a reference edge cannot jitter between
    # windows and count twice.
    period = np.median(np.diff(out))
    previous = np.clip(np.searchsorted(ref, out, side="right") - 1, 0, None)
    angle = 2 * np.pi * (out - ref[previous]) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    shift = ((phase + 0.5) % 1.0) * period

    starts = ref[:-1] + shift
    ends = ref[1:] + shift
    inside = (starts >= out[0]) & (ends <= out[-1])
    if not np.any(inside):
        raise ValueError("no whole reference period lies inside the output record")

    counts = (np.searchsorted(out, ends[inside], side="left")
              - np.searchsorted(out, starts[inside], side="left"))
    return int(np.max(np.abs(counts - n)))
