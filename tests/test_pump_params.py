import copy

import pytest

from benches import pump_params
from model import edge


@pytest.fixture
def committed():
    return edge.load("tt")


def fresh_from(params):
    pump = {"vctrl_v": list(params.pump_vctrl),
            "up_a": {str(n): list(values) for n, values in params.pump_up.items()},
            "down_a": {str(n): list(values) for n, values in params.pump_down.items()}}
    return pump, dict(params.vc_hold_levels)


def test_the_committed_set_against_itself_drifts_nothing(committed):
    pump, levels = fresh_from(committed)
    assert pump_params.drift_pct(pump, levels, committed) == pytest.approx(0.0, abs=1e-9)


def test_a_pump_with_twice_its_legs_at_one_ratio_is_far_off(committed):
    pump, levels = fresh_from(committed)
    doubled = copy.deepcopy(pump)
    doubled["up_a"]["12"] = [2 * value for value in pump["up_a"]["12"]]
    assert pump_params.drift_pct(doubled, levels, committed) == pytest.approx(100.0, rel=1e-6)


def test_a_moved_hold_level_counts(committed):
    pump, levels = fresh_from(committed)
    levels["v_hi"] *= 1.02
    assert pump_params.drift_pct(pump, levels, committed) == pytest.approx(2.0, rel=1e-6)
