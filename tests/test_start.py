import os
import re

import numpy as np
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


def test_the_model_and_the_logic_bench_hold_enable_low_as_the_rtl_does():
    with open(os.path.join(os.path.dirname(__file__), "..", "tb", "lq_bench.py")) as handle:
        bench = re.search(r"^MIN_OFF = (\d+)$", handle.read(), re.M)
    assert bench, "tb/lq_bench.py names no MIN_OFF"
    assert search.MIN_OFF == int(bench.group(1)) == start.rtl_parameter(start.RTL_TOP, "MIN_OFF")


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


def test_the_schedule_on_the_typical_band_table_ends_at_bands_7_and_8():
    windows = start.search_schedule({"name": "tt"}, TIMING)
    judged = start.judged_counts(windows, TIMING)
    assert [window[0] for _, window in judged] == [8, 7, 8]


# SHORT DISABLES

def test_the_minimum_off_time_is_read_from_the_rtl():
    assert start.logic_timing()["MIN_OFF"] == start.rtl_parameter(start.RTL_TOP, "MIN_OFF")


def test_a_minimum_off_time_missing_from_the_rtl_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="no parameter MIN_OFF"):
        start.rtl_parameter(os.path.join(CASES, "rtl_no_min_off.sv"), "MIN_OFF")


def test_the_scenarios_are_the_cold_start_and_four_off_times():
    scenarios = start.scenarios({"MIN_OFF": 64})
    assert [prefix for prefix, _ in scenarios] == ["", "off100_", "off260_", "off300_", "off1000_"]
    assert scenarios[0][1] is None
    assert [off for _, off in scenarios[1:]] == pytest.approx([100e-9, 260e-9, 300e-9, 1e-6])


def test_a_minimum_off_time_equal_to_a_fixed_one_runs_once():
    # 24 + 1 cycles of 4 ns are the fixed 100 ns
    assert [prefix for prefix, _ in start.scenarios({"MIN_OFF": 24})] == ["", "off100_", "off300_", "off1000_"]


def test_a_short_disable_falls_at_the_cold_start_rise():
    assert start.enable_edges(None) == (None, start.ENABLE_AT)
    fall, rise = start.enable_edges(260e-9)
    assert fall == start.ENABLE_AT
    assert rise - fall == pytest.approx(260e-9)


def test_the_bands_hold_8_until_the_search_counted_from_the_rise():
    windows = start.count_windows([(8, 1, 64, 63), (12, 1, 64, 77)], TIMING)
    changes = start.band_changes(windows, 300e-9)
    assert changes[0] == (0.0, 8)
    assert changes[1] == (pytest.approx(300e-9 + 256 * edge.T_REF), 8)
    assert changes[2] == (pytest.approx(300e-9 + (256 + 68 + 64) * edge.T_REF), 12)


def test_the_step_guard_is_fine_at_each_edge_then_coarse():
    times = start.guard_times([20e-9, 120e-9], 1e-6)
    gaps = np.round(np.diff(times) * 1e12)
    assert times[0] == 20e-9
    assert set(gaps) == {200, 1000}
    assert 120e-9 in times
    assert sum(1 for time in times if 20e-9 <= time < 30e-9) == 50
    assert sum(1 for time in times if 120e-9 <= time < 130e-9) == 50
    assert times[-1] == pytest.approx(399e-9)


def test_the_step_guard_stops_at_the_end_of_the_run():
    times = start.guard_times([20e-9], 100e-9)
    assert max(times) < 100e-9
    assert len(times) == 50 + 70


def test_a_pwl_list_runs_on_continuation_lines():
    text = start.pwl([(index * 1e-9, index % 2) for index in range(10)])
    assert text.startswith("pwl(0.0000000e+00 0 1.0000000e-09 1")
    assert text.count("\n+ ") == 1
    assert text.endswith("9.0000000e-09 1)")


def reset_table(vdd=0.7):
    """Timers emptied at 30 ns, ties open at 40 ns after a fall at 20 ns, rise at 120 ns."""
    time = np.arange(0, 200e-9, 1e-9)
    falling = np.clip(1 - (time - 20e-9) / 10e-9, 0, 1) * vdd
    rising = np.clip((time - 20e-9) / 20e-9, 0, 1) * vdd
    table = {"time": time}
    for node in start.RESET_EMPTY:
        table[node] = falling.copy()
    for node in start.RESET_OPEN:
        table[node] = rising.copy()
    return table


def test_the_reset_time_is_the_last_node_to_reach_its_rail():
    # cd, cds and vbp reach 95% of vdd at 20 + 19 ns
    assert start.reset_time(reset_table(), 20e-9, 120e-9, 0.7) == pytest.approx(19e-9)


def test_a_reset_after_the_rise_is_not_reached():
    assert start.reset_time(reset_table(), 20e-9, 35e-9, 0.7) is None


def test_a_timer_that_rises_again_restarts_the_reset():
    table = reset_table()
    table["xbias.tp"][60:65] = 0.1
    assert start.reset_time(table, 20e-9, 120e-9, 0.7) == pytest.approx(45e-9)


def test_a_run_with_no_point_in_the_off_time_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="off time"):
        start.reset_time(reset_table(), 300e-9, 400e-9, 0.7)


def test_the_off_excursion_is_the_largest_distance_from_the_settled_level():
    time = np.arange(0, 100e-9, 1e-9)
    table = {"time": time, "v_mid": 0.35 + 0.004 * np.sin(time / 10e-9) - 0.01 * (time > 90e-9)}
    assert start.off_excursion(table, {"v_mid": 0.35}, 20e-9, 80e-9, "v_mid") == pytest.approx(0.004, rel=1e-3)


def test_the_worst_figures_cover_every_scenario_and_count():
    figures = {
        "": [("first", 0.017, 59e-6), ("fine0", 0.009, 23e-6)],
        "off100_": [("first", 0.021, 41e-6), ("fine0", 0.004, 80e-6)],
    }
    assert start.worst_figures(figures) == (0.021, 80e-6)


def test_a_scenario_without_counts_is_refused():
    with pytest.raises(spice.SimulationError, match="without judged counts"):
        start.worst_figures({"": [("first", 0.01, 1e-5)], "off100_": []})


def levels(vctrl=0.35041, nbias=0.368787, vswing=0.44987, v_tune=0.35038):
    return {"vctrl": vctrl, "nbias": nbias, "vswing": vswing, "v_tune": v_tune}


def test_ring_runs_that_the_deck_would_set_alike_are_one_run():
    judged = [("first", (8, 1e-6, 1.2e-6, 256)), ("fine0", (9, 2e-6, 2.5e-6, 400))]
    time = np.array([0.0, 10e-6])

    def table(nbias):
        return {"time": time, "enable": time * 0, "nbias": time * 0 + nbias, "vswing": time * 0 + 0.44987,
                "v_tune": time * 0 + 0.35038, "v_mid": time * 0, "vctrl": time * 0 + 0.35041, "zero": time * 0}

    starts = {"": (table(0.3687870), 20e-9), "off100_": (table(0.3687871), 120e-9), "off300_": (table(0.368790), 320e-9)}
    runs, ends = start.ring_runs(judged, starts, levels())
    names = [name for name, _, _ in runs]
    # the settled levels of bands 8, 9 and 10, then the off300 scenario's own counts
    assert names == ["settled08", "settled09", "settled10", "off300_first_start", "off300_fine0_start"]
    assert ends["first_start"] == ends["off100_first_end"] == "settled08"
    assert ends["fine0_end"] == "settled09"
    assert ends["off300_first_end"] == "off300_first_start"


def deck(tmp_path, monkeypatch, off):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    windows = start.count_windows([(8, 1, 64, 63), (12, 1, 64, 77), (8, 1, 256, 254), (9, 1, 256, 268)], TIMING)
    return start.bias_deck(0.7, windows, 8e-6, "start_bias", off)


def pwl_times(text, source):
    line = text[text.index(f"\n{source} "):]
    body = line[line.index("pwl(") + 4:line.index(")")].replace("\n+", " ").split()
    return [float(value) for value in body[0::2]]


def test_a_short_disable_starts_from_its_own_enabled_operating_point(tmp_path, monkeypatch):
    text = deck(tmp_path, monkeypatch, 260e-9)
    assert "uic" not in text and ".ic" not in text and "\nop\n" not in text
    assert "ven ensrc 0 dc 0.7 pwl(0.0000000e+00 0.7 2.0000000e-08 0.7 2.0020000e-08 0 2.8000000e-07 0" in text
    assert "vset" not in text


def test_the_cold_start_solves_the_enabled_point_apart_from_its_run(tmp_path, monkeypatch):
    text = deck(tmp_path, monkeypatch, None)
    assert "alter vset dc=0.7\nop\nwrdata start_settled.txt" in text
    assert "alter vset dc=0\ntran" in text


def test_every_pwl_of_the_deck_runs_forward_in_time(tmp_path, monkeypatch):
    text = deck(tmp_path, monkeypatch, 100e-9)
    for source in ("ven", "vb3", "vb2", "vb1", "vb0", "vguard"):
        assert np.all(np.diff(pwl_times(text, source)) > 0), source
