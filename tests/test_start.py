import os
import re

import pytest

from benches import spice, start
from model import edge, search

CASES = os.path.join(os.path.dirname(__file__), "cases")
TIMING = {"BIAS_WAIT": 256, "HOLD_WAIT": 64, "COARSE": 64, "FINE": 256, "HANDOVER": 3}


def test_the_wait_is_read_from_the_rtl():
    timing = start.logic_timing()
    assert timing["BIAS_WAIT"] == start.rtl_parameter(start.RTL_TOP, "BIAS_WAIT")
    assert timing["HANDOVER"] == 3


def test_the_model_and_the_logic_bench_wait_as_the_rtl_does():
    # the model's search and the cocotb bench keep their own copies of the logic's timing
    for name in ("BIAS_WAIT", "HOLD_WAIT", "COARSE", "FINE"):
        assert getattr(search, name) == start.rtl_parameter(start.RTL_TOP, name)
    with open(os.path.join(os.path.dirname(__file__), "..", "tb", "lq_bench.py")) as handle:
        constants = re.search(r"^BIAS_WAIT, HOLD_WAIT, COARSE, FINE, \w+, \w+ = (\d+), (\d+), (\d+), (\d+),",
                              handle.read(), re.M)
    assert constants, "tb/lq_bench.py names no logic constants"
    assert [int(value) for value in constants.groups()] == [
        start.rtl_parameter(start.RTL_TOP, name) for name in ("BIAS_WAIT", "HOLD_WAIT", "COARSE", "FINE")]


def test_a_parameter_missing_from_the_rtl_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="no parameter BIAS_WAIT"):
        start.rtl_parameter(os.path.join(CASES, "rtl_no_bias_wait.sv"), "BIAS_WAIT")


def test_a_missing_rtl_file_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="missing"):
        start.rtl_parameter(os.path.join(CASES, "nokit_ctrl.sv"), "BIAS_WAIT")


def test_count_windows_follow_the_search_timing():
    counts = [(8, 1, 64, 63), (12, 1, 64, 77), (8, 1, 256, 254), (9, 1, 256, 268)]
    windows = start.count_windows(counts, TIMING)
    settle = 64 + 3 + 1
    first_cycle = 256 + settle
    assert windows[0][0] == 8
    assert windows[0][1] == pytest.approx((first_cycle - 3) * edge.T_REF)
    assert windows[0][2] - windows[0][1] == pytest.approx(64 * edge.T_REF)
    assert windows[1][3] == first_cycle + 64
    assert windows[3][1] == pytest.approx((256 + 4 * settle + 2 * 64 + 256 - 3) * edge.T_REF)


def test_the_judged_counts_are_the_first_and_the_fine_ones():
    counts = [(8, 1, 64, 63), (12, 1, 64, 77), (8, 1, 256, 254), (9, 1, 256, 268)]
    judged = start.judged_counts(start.count_windows(counts, TIMING), TIMING)
    assert [label for label, _ in judged] == ["first", "fine0", "fine1"]
    assert [window[0] for _, window in judged] == [8, 8, 9]


def test_a_count_away_from_v_mid_is_refused():
    with pytest.raises(spice.SimulationError, match="hold 2"):
        start.count_windows([(0, 2, 64, 60)], TIMING)


def test_a_search_without_fine_counts_is_refused():
    with pytest.raises(spice.SimulationError, match="no fine count"):
        start.judged_counts(start.count_windows([(8, 1, 64, 63)], TIMING), TIMING)


def test_the_schedule_on_the_typical_band_table_ends_at_bands_8_and_9():
    windows = start.search_schedule({"name": "tt"}, TIMING)
    judged = start.judged_counts(windows, TIMING)
    assert [window[0] for _, window in judged] == [8, 8, 9]
