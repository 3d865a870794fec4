from pathlib import Path

import numpy as np
import pytest

from benches import spice, vc_monitor

CASES = Path(__file__).parent / "cases"
VDD = 0.7
LEVELS = {"v_lo": 0.2246, "v_hi": 0.4762}


def monitor_table(low_trip, high_trip, step=10e-12):
    """Strobe, vctrl along the ramp plan and the alarms an ideal comparator with these trips gives."""
    targets, labels = vc_monitor.ramp_plan(LEVELS["v_lo"], LEVELS["v_hi"])
    edges = vc_monitor.strobe_edges(len(targets))
    stop = edges[-1] + 0.9 * vc_monitor.T_REF
    time = np.arange(0.0, stop, step)
    phase = (time - vc_monitor.FIRST_STROBE) % vc_monitor.T_REF
    strobe = np.where((time >= vc_monitor.FIRST_STROBE - vc_monitor.T_REF / 2) & (phase < vc_monitor.T_REF / 2),
                      VDD, 0.0)
    strobe[time < vc_monitor.FIRST_STROBE] = 0.0
    vctrl = np.interp(time, edges, targets)
    held = np.clip(np.floor((time - vc_monitor.FIRST_STROBE - 0.1 * vc_monitor.T_REF) / vc_monitor.T_REF),
                   -1, len(targets) - 1).astype(int)
    sampled = np.where(held >= 0, np.asarray(targets)[np.clip(held, 0, None)], LEVELS["v_lo"] + 1)
    table = {
        "time": time,
        "strobe": strobe,
        "vctrl": vctrl,
        "vc_low": np.where(sampled < low_trip, VDD, 0.0),
        "vc_high": np.where(sampled > high_trip, VDD, 0.0),
    }
    return table, labels


# RAMP

def test_ramp_crosses_each_level_both_ways_at_the_step():
    targets, labels = vc_monitor.ramp_plan(LEVELS["v_lo"], LEVELS["v_hi"])
    labels = np.array(labels)
    for name, _, level, direction, _ in vc_monitor.CROSSINGS:
        values = targets[labels == name]
        assert values.size == int(round(2 * vc_monitor.SPAN / vc_monitor.STEP)) + 1
        assert np.diff(values) == pytest.approx(np.full(values.size - 1, direction * vc_monitor.STEP))
        assert values.mean() == pytest.approx(LEVELS[level])
    assert list(labels).count("") == vc_monitor.SLEW_STROBES


def test_ramp_source_leads_a_first_order_lag_onto_the_targets():
    targets = np.array([0.21, 0.215, 0.22, 0.30, 0.40, 0.41, 0.405])
    edges = vc_monitor.strobe_edges(targets.size)
    lag = 12e-9
    points = np.array([[float(value) for value in point.split()] for point in vc_monitor.ramp_source(targets, edges, lag)])
    time = np.arange(0.0, edges[-1] + 1e-12, 1e-12)
    source = np.interp(time, points[:, 0], points[:, 1])
    vctrl = np.empty_like(time)
    vctrl[0] = targets[0]
    for index in range(1, time.size):
        vctrl[index] = vctrl[index - 1] + (source[index - 1] - vctrl[index - 1]) * 1e-12 / lag
    assert np.interp(edges, time, vctrl) == pytest.approx(targets, abs=0.3e-3)


# CROSSING

@pytest.mark.parametrize("values, decisions, after, expected", [
    ([0.210, 0.213, 0.216, 0.219], [1, 1, 0, 0], 0, 0.2145),
    ([0.219, 0.216, 0.213, 0.210], [0, 0, 0, 1], 1, 0.2115),
    ([0.470, 0.473, 0.476, 0.479], [0, 1, 1, 1], 1, 0.4715),
    ([0.479, 0.476, 0.473, 0.470], [1, 1, 1, 0], 0, 0.4715),
])
def test_crossing_is_halfway_between_the_strobes_around_the_change(values, decisions, after, expected):
    assert vc_monitor.crossing(values, decisions, after) == pytest.approx(expected)


@pytest.mark.parametrize("decisions, after, message", [
    ([1, 1, 1, 1], 0, "stays 1"),
    ([1, 0, 1, 0], 0, "turn once"),
    ([0, 0, 1, 1], 0, "turn once"),
])
def test_crossing_refuses_no_change_chatter_or_the_wrong_way(decisions, after, message):
    with pytest.raises(ValueError, match=message):
        vc_monitor.crossing([0.21, 0.22, 0.23, 0.24], decisions, after)


def test_crossing_refuses_vctrl_that_turns_back():
    with pytest.raises(ValueError, match="one way"):
        vc_monitor.crossing([0.21, 0.22, 0.215, 0.24], [1, 1, 0, 0], 0)


# JUDGING A RUN

def test_judge_finds_each_trip_error_and_window_distance():
    table, labels = monitor_table(low_trip=LEVELS["v_lo"] - 4e-3, high_trip=LEVELS["v_hi"] + 7e-3)
    results = vc_monitor.judge(LEVELS, labels, table, VDD)
    step = vc_monitor.STEP * 1e3
    for name in ("low_up", "low_down"):
        assert results[name]["error_mv"] == pytest.approx(-4.0, abs=step / 2 + 1e-9)
        assert results[name]["window_mv"] == pytest.approx(results[name]["error_mv"] + 4.6, abs=1e-6)
    for name in ("high_up", "high_down"):
        assert results[name]["error_mv"] == pytest.approx(7.0, abs=step / 2 + 1e-9)
        assert results[name]["window_mv"] == pytest.approx(results[name]["error_mv"] - 3.8, abs=1e-6)


def test_judge_refuses_a_comparator_that_never_trips():
    table, labels = monitor_table(low_trip=0.0, high_trip=LEVELS["v_hi"])
    with pytest.raises(ValueError, match="stays 0"):
        vc_monitor.judge(LEVELS, labels, table, VDD)


@pytest.mark.parametrize("values, expected", [
    ([1.0, -5.0, 3.0], -5.0),
    ([-5.0, 1.0, 6.0], 6.0),
    ([6.0, -5.0], 6.0),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert vc_monitor.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_nothing_or_nan(values):
    with pytest.raises(ValueError):
        vc_monitor.worst(values)


# LEVELS

def test_levels_read_from_the_operating_point():
    assert vc_monitor.read_levels(CASES / "vc_monitor_levels_good.txt") == {"v_lo": 0.22461, "v_hi": 0.47622}


@pytest.mark.parametrize("name", ["vc_monitor_levels_nan.txt", "vc_monitor_levels_short.txt", "wrdata_garbled.txt",
                                  "no_such_file.txt"])
def test_levels_refuse_a_garbled_or_missing_file(name):
    with pytest.raises(spice.SimulationError):
        vc_monitor.read_levels(CASES / name)


def test_ramp_moved_by_half_a_step_keeps_its_shape():
    plain, labels = vc_monitor.ramp_plan(LEVELS["v_lo"], LEVELS["v_hi"])
    moved, moved_labels = vc_monitor.ramp_plan(LEVELS["v_lo"], LEVELS["v_hi"], vc_monitor.STEP / 2)
    assert moved_labels == labels
    assert moved - plain == pytest.approx(np.full(plain.size, vc_monitor.STEP / 2))
