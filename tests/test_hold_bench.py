from pathlib import Path

import numpy as np
import pytest

from benches import hold, spice

CASES = Path(__file__).parent / "cases"
OPEN = {"v_lo": 0.22, "v_mid": 0.35, "v_hi": 0.48, "nbias": 0.37, "iref": 10e-6}
TAU = 10e-9


def held_table(start=0.48, level="mid", stop=None, reference=None):
    stop = stop or hold.HOLD_AT + (hold.WAIT_CYCLES + hold.COUNT_CYCLES) * hold.T_REF
    time = np.arange(0.0, stop + 1e-12, 20e-12)
    target = OPEN[f"v_{level}"]
    after = np.clip(time - hold.HOLD_AT, 0.0, None)
    vctrl = target + (start - target) * np.exp(-after / TAU)
    flat = np.ones_like(time)
    return {
        "time": time,
        "vctrl": vctrl,
        "zero": vctrl,
        "v_lo": OPEN["v_lo"] * flat,
        "v_mid": OPEN["v_mid"] * flat,
        "v_hi": OPEN["v_hi"] * flat,
        "up": 0.0 * flat,
        "dn": 0.0 * flat,
        "nbias": OPEN["nbias"] * flat,
        "iref": OPEN["iref"] * flat if reference is None else reference(time),
    }


def test_settle_time_of_an_exponential():
    time = np.arange(0.0, 100e-9, 10e-12)
    error = 0.1 * np.exp(-time / TAU)
    expected = TAU * np.log(0.1 / 2e-3)
    assert hold.settle_time(time, error, 2e-3) == pytest.approx(expected, abs=20e-12)
    assert hold.settle_time(time, -error, 2e-3) == pytest.approx(expected, abs=20e-12)


def test_settle_time_never_out_and_never_in():
    time = np.linspace(0.0, 1e-7, 101)
    assert hold.settle_time(time, np.full(101, 1e-3), 2e-3) == 0.0
    assert hold.settle_time(time, np.full(101, 3e-3), 2e-3) == np.inf


def test_judge_takes_the_level_and_the_settling_in_cycles():
    result = hold.judge_case(held_table(start=0.48, level="mid"), OPEN, "mid")
    settle = TAU * np.log(0.13 / 2e-3) / hold.T_REF
    assert result["settle_cycles"] == pytest.approx(settle, abs=0.01)
    wait = hold.WAIT_CYCLES * hold.T_REF
    assert result["vctrl_error_mv"] == pytest.approx(130 * np.exp(-wait / TAU), rel=0.01)


def test_judge_compares_with_the_open_level_not_the_held_node():
    table = held_table(start=0.22, level="hi")
    table["v_hi"] = table["vctrl"]
    shifted = dict(OPEN, v_hi=OPEN["v_hi"] + 0.01)
    assert hold.judge_case(table, shifted, "hi")["vctrl_error_mv"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.002, -0.005), (-0.005, 0.002)])
def test_judge_takes_the_largest_reference_change_of_either_sign(first, second):
    wait = hold.HOLD_AT + hold.WAIT_CYCLES * hold.T_REF

    def reference(time):
        change = np.where(time > wait + 10e-9, first, 0.0) + np.where(time > wait + 50e-9, second - first, 0.0)
        return OPEN["iref"] * (1 + change)

    result = hold.judge_case(held_table(reference=reference), OPEN, "mid")
    assert result["reference_change_pct"] == pytest.approx(0.5, rel=1e-6)


def test_judge_ignores_a_reference_change_before_the_wait():
    def reference(time):
        return OPEN["iref"] * np.where(time < hold.HOLD_AT + 10e-9, 1.2, 1.0)

    result = hold.judge_case(held_table(reference=reference), OPEN, "mid")
    assert result["reference_change_pct"] == 0.0


def test_judge_reports_a_pump_pulse():
    table = held_table()
    table["dn"] = np.where((table["time"] > 30e-9) & (table["time"] < 30.1e-9), 0.7, 0.0)
    assert hold.judge_case(table, OPEN, "mid")["pump_peak_mv"] == pytest.approx(700)


def test_judge_refuses_a_run_that_ends_early():
    with pytest.raises(spice.SimulationError):
        hold.judge_case(held_table(stop=50e-9), OPEN, "mid")


def test_read_open_levels():
    opened = hold.read_open(CASES / "hold_open_good.txt")
    assert opened["v_mid"] == pytest.approx(0.350337083)
    assert opened["iref"] == pytest.approx(9.99349279e-06)


@pytest.mark.parametrize("name", ["hold_open_truncated.txt", "hold_open_nan.txt", "missing.txt"])
def test_read_open_refuses_bad_input(name):
    with pytest.raises(spice.SimulationError):
        hold.read_open(CASES / name)
