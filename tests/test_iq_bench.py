import os
from pathlib import Path

import numpy as np
import pytest

from benches import iq, plots, spice
from model import edge

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12
STEP = 0.5e-12


def clock(duty, delay=0.0, cycles=12, period=PERIOD, low=0.0, high=VDD):
    """Trapezoid clock: rising ramps centred at delay + k period, falling ramps duty later."""
    time = np.arange(0.0, cycles * period, STEP) + 0.13e-12
    phase = ((time - delay) / period) % 1.0 * period
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - duty * period + EDGE / 2) / EDGE, 0, 1)
    wrap = np.clip((phase - period + EDGE / 2) / EDGE, 0, 1)
    return time, low + (high - low) * (rise - fall + wrap)


# DUTY

def test_duty_of_a_known_clock():
    time, wave = clock(0.40, delay=30e-12)
    _, complement = clock(0.55, delay=30e-12 + 0.40 * PERIOD)
    figures = iq.duty(time, wave, complement, VDD / 2, 0.0, time[-1])
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.02)
    assert figures["period_s"] == pytest.approx(PERIOD, rel=1e-4)
    assert figures["difference_v"] == pytest.approx(VDD * (0.40 - 0.55), abs=0.2e-3)
    assert figures["cycles"] >= 10


def test_duty_takes_whole_cycles_only():
    time, wave = clock(0.45, delay=60e-12)
    figures = iq.duty(time, wave, wave, VDD / 2, 100e-12, 100e-12 + 3.0 * PERIOD)
    assert figures["cycles"] == 2
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.02)
    assert figures["difference_v"] == pytest.approx(0.0, abs=1e-9)


def test_duty_of_the_inverted_clock_is_the_rest():
    time, wave = clock(0.40)
    figures = iq.duty(time, VDD - wave, wave, VDD / 2, 0.0, time[-1])
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.02)
    assert figures["difference_v"] == pytest.approx(0.2 * VDD, abs=0.2e-3)


def test_duty_fails_without_a_whole_cycle():
    time, wave = clock(0.5)
    with pytest.raises(ValueError, match="no whole cycle"):
        iq.duty(time, wave, wave, VDD / 2, 100e-12, 100e-12 + 0.9 * PERIOD)


def test_duty_fails_on_a_flat_or_garbled_wave():
    time, wave = clock(0.5)
    with pytest.raises(ValueError):
        iq.duty(time, np.full_like(time, VDD), wave, VDD / 2, 0.0, time[-1])
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        iq.duty(time, broken, wave, VDD / 2, 0.0, time[-1])
    with pytest.raises(ValueError):
        iq.duty(time[:-5], wave, wave, VDD / 2, 0.0, time[-1])


# QUADRATURE

@pytest.mark.parametrize("error_deg", [0.0, 3.0, -4.5])
def test_quadrature_of_a_known_lag(error_deg):
    time, clock_i = clock(0.5, delay=40e-12)
    _, clock_q = clock(0.48, delay=40e-12 + (90.0 + error_deg) / 360 * PERIOD)
    assert iq.quadrature(time, clock_i, clock_q, VDD / 2, 0.0, time[-1]) == pytest.approx(error_deg, abs=0.02)


def test_quadrature_with_i_and_q_swapped():
    time, clock_i = clock(0.5, delay=40e-12)
    _, clock_q = clock(0.5, delay=40e-12 + PERIOD / 4)
    assert iq.quadrature(time, clock_q, clock_i, VDD / 2, 0.0, time[-1]) == pytest.approx(180.0, abs=0.02)


def test_quadrature_uses_rising_edges():
    time, clock_i = clock(0.5, delay=40e-12)
    _, clock_q = clock(0.5, delay=40e-12 + PERIOD / 4)
    # Q inverted puts its rising edge half a cycle away
    result = iq.quadrature(time, clock_i, VDD - clock_q, VDD / 2, 0.0, time[-1])
    assert result == pytest.approx(180.0, abs=0.02)


def test_quadrature_fails_when_q_stops():
    time, clock_i = clock(0.5)
    _, clock_q = clock(0.5, delay=PERIOD / 4)
    clock_q[time > 5 * PERIOD] = 0.0
    with pytest.raises(ValueError, match="clk_q"):
        iq.quadrature(time, clock_i, clock_q, VDD / 2, 0.0, time[-1])


# DECK

def test_trim_sources_give_each_bit_its_level():
    lines = {line.split()[0]: line for line in iq.trim_sources({"i": 5, "q": 8}, VDD)}
    assert lines["vti3"] == "vti3 ti3 0 0.0"
    assert lines["vti2"] == "vti2 ti2 0 0.7"
    assert lines["vti1"] == "vti1 ti1 0 0.0"
    assert lines["vti0"] == "vti0 ti0 0 0.7"
    assert lines["vtq3"] == "vtq3 tq3 0 0.7"
    assert lines["vtq0"] == "vtq0 tq0 0 0.0"


# CODE RUN FIGURES

def code_table(duty_i, duty_q, lag_deg=90.0, cycles=16):
    time, clock_i = clock(duty_i, delay=40e-12, cycles=cycles)
    _, clock_ib = clock(1 - duty_i, delay=40e-12 + duty_i * PERIOD, cycles=cycles)
    delay_q = 40e-12 + lag_deg / 360 * PERIOD
    _, clock_q = clock(duty_q, delay=delay_q, cycles=cycles)
    _, clock_qb = clock(1 - duty_q, delay=delay_q + duty_q * PERIOD, cycles=cycles)
    return {"time": time, "clk_i": clock_i, "clk_ib": clock_ib, "clk_q": clock_q, "clk_qb": clock_qb}


def test_code_figures_of_known_clocks():
    figures = iq.code_figures(code_table(0.48, 0.515, lag_deg=93.0), VDD / 2)
    assert figures["i"]["duty_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["q"]["duty_pct"] == pytest.approx(51.5, abs=0.02)
    assert figures["i"]["difference_v"] == pytest.approx(VDD * (0.48 - 0.52), abs=0.3e-3)
    assert figures["q"]["difference_v"] == pytest.approx(VDD * (0.515 - 0.485), abs=0.3e-3)
    assert figures["i"]["cycles"] == iq.MEASURE_CYCLES
    assert figures["quadrature_deg"] == pytest.approx(3.0, abs=0.02)
    assert abs(figures["i"]["moved_pct"]) < 0.01


def test_code_figures_show_a_duty_still_moving():
    table = code_table(0.5, 0.5)
    late = table["time"] > table["time"][-1] - (iq.MEASURE_CYCLES + 0.7) * PERIOD
    _, later = clock(0.52, delay=40e-12, cycles=16)
    table["clk_i"] = np.where(late, later, table["clk_i"])
    figures = iq.code_figures(table, VDD / 2)
    assert figures["i"]["moved_pct"] == pytest.approx(2.0, abs=0.05)
    assert abs(figures["q"]["moved_pct"]) < 0.01


def test_code_figures_fail_on_a_short_run():
    table = code_table(0.5, 0.5, cycles=iq.MEASURE_CYCLES + 1)
    with pytest.raises(ValueError, match="rising edges"):
        iq.code_figures(table, VDD / 2)


# DUTY LOOP RULE

def first_trim(differences, residue, start=iq.NEUTRAL):
    """The first trim run on a table of settled detector differences, one per code."""
    trim = iq.FirstTrim(residue, start)
    while not trim.done:
        trim.feed(differences[trim.code])
    return trim.code, trim.path, trim.reason


def track(differences, residue, start):
    tracking = iq.Tracking(residue, start)
    while not tracking.done:
        tracking.feed(differences[tracking.code])
    return tracking.codes


def comparator_table(flip):
    """hi at every trial code from flip up: the offset needs a code below flip."""
    return [1 if code >= flip else 0 for code in iq.CODES]


@pytest.mark.parametrize("flip, code", [(11, 10), (3, 2), (8, 7), (9, 8), (0, 0), (16, 15)])
def test_offset_search_ends_below_the_flip(flip, code):
    assert iq.offset_code(comparator_table(flip)) == code


def test_offset_trim_asks_for_the_trial_codes_in_turn():
    trim = iq.OffsetTrim()
    asked = []
    for hi in (0, 1, 0, 1):
        asked.append(trim.trial)
        trim.feed(hi)
    assert asked == [8, 12, 10, 11]
    assert trim.done and trim.code == 10
    assert trim.decisions == {8: 0, 12: 1, 10: 0, 11: 1}
    with pytest.raises(iq.RuleError):
        trim.feed(0)


def test_offset_search_fails_on_a_short_or_garbled_table():
    with pytest.raises(iq.RuleError):
        iq.offset_code([0] * 15)
    with pytest.raises(iq.RuleError):
        iq.offset_code([0] * 15 + [2])
    with pytest.raises(iq.RuleError):
        iq.offset_code(None)


def test_pair_reads_both_chop_states():
    assert iq.pair(5e-3, 2e-3) == 1
    assert iq.pair(-5e-3, 2e-3) == -1
    assert iq.pair(1e-3, 2e-3) == 0
    assert iq.pair(-1e-3, 2e-3) == 0
    # the residue cancels in the pair whatever its sign
    assert iq.pair(1e-3, -2e-3) == 0
    assert iq.pair(3e-3, -2e-3) == 1
    assert iq.pair(-3e-3, -2e-3) == -1


def ramp(zero_between, slope=5e-3):
    """Detector differences rising with the code, through zero between two codes."""
    return [slope * (code - zero_between) for code in iq.CODES]


def test_first_trim_climbs_and_stops_past_the_zero():
    code, path, reason = first_trim(ramp(10.4), 0.0)
    assert (code, path, reason) == (11, [8, 9, 10, 11], "reversal")


def test_first_trim_falls_and_stops_past_the_zero():
    code, path, reason = first_trim(ramp(5.6), 0.0)
    assert (code, path, reason) == (5, [8, 7, 6, 5], "reversal")


def test_first_trim_stops_on_a_disagreeing_pair():
    differences = ramp(10.4)
    code, path, reason = first_trim(differences, 3e-3)
    assert (code, reason) == (10, "disagreeing pair")
    assert path == [8, 9, 10]
    code, _, reason = first_trim(differences, -3e-3)
    assert (code, reason) == (10, "disagreeing pair")


def test_first_trim_holds_at_an_end():
    code, path, reason = first_trim(ramp(20.0), 0.0)
    assert (code, reason) == (15, "held at an end")
    assert path == list(range(8, 16))
    code, _, reason = first_trim(ramp(-3.0), 0.0)
    assert (code, reason) == (0, "held at an end")


def test_rules_refuse_a_garbled_difference():
    for value in (float("nan"), "high", None):
        with pytest.raises(iq.RuleError):
            iq.FirstTrim(0.0).feed(value)
        with pytest.raises(iq.RuleError):
            iq.Tracking(0.0, 8).feed(value)


def test_tracking_walks_to_the_zero_and_alternates_there():
    assert track(ramp(10.4), 0.0, start=5) == [10, 11]
    assert track(ramp(3.6), 0.0, start=12) == [3, 4]


def test_tracking_stops_in_the_comparator_band():
    assert track(ramp(10.4), 3e-3, start=5) == [10]
    assert track(ramp(10.4), 3e-3, start=10) == [10]


def test_tracking_holds_at_an_end():
    assert track(ramp(20.0), 0.0, start=12) == [15]


def test_tracking_records_its_path():
    tracking = iq.Tracking(0.0, 6)
    while not tracking.done:
        tracking.feed(ramp(8.5)[tracking.code])
    assert tracking.path == [6, 7, 8, 9]
    assert tracking.reason == "alternates"


def test_tracking_fails_on_a_bad_start():
    with pytest.raises(iq.RuleError):
        track(ramp(10.4), 0.0, start=16)


def test_rules_refuse_a_reading_after_their_end():
    trim = iq.FirstTrim(0.0)
    for difference in (-1e-3, -1e-3, 1e-3):
        trim.feed(difference)
    assert trim.done and trim.code == 10
    with pytest.raises(iq.RuleError):
        trim.feed(1e-3)
    with pytest.raises(iq.RuleError):
        iq.FirstTrim(0.0).feed(float("nan"))


# WORST SEED

def result(duty_i, duty_q, untrimmed_i, untrimmed_q, quadrature):
    return {"untrimmed": {"i": {"duty_pct": untrimmed_i}, "q": {"duty_pct": untrimmed_q}},
            "final": {"i": {"duty_pct": duty_i}, "q": {"duty_pct": duty_q}, "quadrature_deg": quadrature}}


def test_seed_figures_take_the_worse_of_i_and_q_in_both_orders():
    first = iq.seed_figures(result(50.3, 49.2, 51.0, 48.5, -3.0))
    second = iq.seed_figures(result(49.2, 50.3, 48.5, 51.0, 3.0))
    for figures in (first, second):
        assert figures["trimmed"] == pytest.approx(0.8)
        assert figures["untrimmed"] == pytest.approx(1.5)
        assert figures["quadrature"] == pytest.approx(3.0)


def test_worst_seeds_in_both_orders():
    first = {"untrimmed": 1.2, "trimmed": 0.4, "quadrature": 3.5}
    second = {"untrimmed": 2.1, "trimmed": 0.3, "quadrature": 4.1}
    assert iq.worst_seeds([first, second]) == {"untrimmed": 1, "trimmed": 0, "quadrature": 1}
    assert iq.worst_seeds([second, first]) == {"untrimmed": 0, "trimmed": 1, "quadrature": 0}


def test_measured_codes_keep_the_last_reading():
    runs = [{"codes": {"i": 8, "q": 8}, "i": {"duty_pct": 49.0, "difference_v": -0.01},
             "q": {"duty_pct": 50.0, "difference_v": 0.0}},
            {"codes": {"i": 9, "q": 8}, "i": {"duty_pct": 49.6, "difference_v": -0.004},
             "q": {"duty_pct": 50.1, "difference_v": 0.001}}]
    assert iq.measured_codes(runs, "i") == {8: {"duty_pct": 49.0, "difference_v": -0.01},
                                            9: {"duty_pct": 49.6, "difference_v": -0.004}}
    assert iq.measured_codes(runs, "q") == {8: {"duty_pct": 50.1, "difference_v": 0.001}}


# BAND

def test_nearest_band_follows_the_scale(params):
    unscaled = iq.nearest_band(params)
    slower = iq.nearest_band(params, 0.8)
    faster = iq.nearest_band(params, 1.2)
    assert slower > unscaled > faster
    v_mid = params.vc_hold_levels["v_mid"]
    frequencies = [float(params.band_frequency(band, v_mid)) for band in range(edge.BAND_COUNT)]
    assert abs(frequencies[unscaled] - iq.F_TARGET) == min(abs(f - iq.F_TARGET) for f in frequencies)


# STATE FILES

def test_carried_state_drops_the_sources(tmp_path):
    out = iq.carried_state(str(CASES / "iq_state_good.ic"), str(tmp_path / "state.ic"))
    lines = Path(out).read_text().splitlines()
    nodes = [line.split("(")[1].split(")")[0] for line in lines]
    assert "vdd" not in nodes and "ti3" not in nodes and "b2" not in nodes
    assert "xvco.s1p" in nodes and "nbias" in nodes
    assert all(line.startswith(".ic v(") for line in lines)


def test_carried_state_keeps_only_the_latches(tmp_path):
    out = iq.carried_state(str(CASES / "iq_state_good.ic"), str(tmp_path / "latches.ic"), iq.latch_node,
                           card=".nodeset")
    nodes = [line.split("(")[1].split(")")[0] for line in Path(out).read_text().splitlines()]
    assert "xvco.s1p" in nodes and "clk_i" in nodes
    assert "nbias" not in nodes and "xvco.xring.vbp" not in nodes and "xvco.xring.xrep.rep" not in nodes


@pytest.mark.parametrize("name, message", [
    ("iq_state_garbled.ic", "unreadable value"),
    ("iq_state_short.ic", "node voltages"),
    ("no_such_state.ic", "missing state file"),
])
def test_carried_state_fails_on_a_bad_file(tmp_path, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        iq.carried_state(str(CASES / name), str(tmp_path / "state.ic"))


# PLOT INPUT

def test_plot_reads_a_good_record():
    record = plots.iq_record(str(CASES / "iq_record_good.json"))
    assert [seed["seed"] for seed in record["seeds"]] == [1, 9]
    assert record["worst_trimmed_seed"] == 9


@pytest.mark.parametrize("case", ["iq_record_no_quadrature", "iq_record_wrong_worst", "iq_record_garbled_untrimmed"])
def test_plot_refuses_a_garbled_record(case):
    with pytest.raises((KeyError, ValueError)):
        plots.iq_record(str(CASES / f"{case}.json"))


# TEMPERATURE

def test_temperature_sets_the_header_again_and_restores_it(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with iq.temperature(str(tmp_path), -40.0):
        inside = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
        assert inside[:3] == ["* tt", ".temp 25", ".param vdd=0.7"]
        assert inside[-1] == ".temp -40"
    assert os.environ["SIGNOFF_HEADER"] == str(header)


def test_temperature_fails_without_a_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SimulationError):
        with iq.temperature(str(tmp_path), 125.0):
            pass
