from pathlib import Path

import numpy as np
import pytest

from benches import comparator, mismatch, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 0.7
PERIOD = comparator.STROBE_PERIOD


def strobed(inputs, decisions, hi_level=None, step=20e-12):
    """A strobe train with one rising edge a decision, hi following each decision, and the input
    difference holding each value from half a period before its edge."""
    count = len(inputs)
    time = np.arange(0.0, comparator.FIRST_STROBE + count * PERIOD, step)
    phase = (time - comparator.FIRST_STROBE) % PERIOD
    strobe = np.where((time >= comparator.FIRST_STROBE - PERIOD / 2) & (phase < PERIOD / 2), VDD, 0.0)
    strobe[time < comparator.FIRST_STROBE] = 0.0
    index = np.clip(np.floor((time - comparator.FIRST_STROBE + PERIOD / 2) / PERIOD), 0, count - 1).astype(int)
    difference = np.asarray(inputs)[index]
    held = np.clip(np.floor((time - comparator.FIRST_STROBE - 0.1 * PERIOD) / PERIOD), -1, count - 1).astype(int)
    levels = np.where(held >= 0, np.asarray(decisions, dtype=float)[held] * VDD, 0.0)
    if hi_level is not None:
        levels[held == hi_level[0]] = hi_level[1]
    return time, strobe, levels, difference


# TRIM CODES

@pytest.mark.parametrize("code, pins", [(8, [1, 0, 0, 0]), (5, [0, 1, 0, 1]), (0, [0, 0, 0, 0]),
                                        (15, [1, 1, 1, 1])])
def test_bits_are_offset_binary(code, pins):
    assert comparator.bits(code) == pins


@pytest.mark.parametrize("code", [16, -1, 3.0, True, "8"])
def test_bits_refuse_other_codes(code):
    with pytest.raises(ValueError, match="trim code"):
        comparator.bits(code)


@pytest.mark.parametrize("threshold", range(1, 16))
def test_search_ends_below_the_first_high_code(threshold):
    table = [int(code >= threshold) for code in range(16)]
    assert comparator.successive_approximation(table) == threshold - 1


def test_search_at_both_ends():
    assert comparator.successive_approximation([1] * 16) == 0
    assert comparator.successive_approximation([0] * 16) == 15


def test_search_reads_only_its_trial_codes():
    # Codes 8, 4, 6 and 5 are tried; a stray 1 at code 12 is never seen.
    table = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    stray = list(table)
    stray[3] = 1
    assert comparator.successive_approximation(table) == 4
    assert comparator.successive_approximation(stray) == 4


@pytest.mark.parametrize("table", [[0] * 15, [0] * 17, [0] * 15 + [2], ["1"] * 16])
def test_search_refuses_a_garbled_table(table):
    with pytest.raises(ValueError, match="16 decisions"):
        comparator.successive_approximation(table)


# TRIP POINT

def test_trip_is_halfway_between_the_strobes_around_the_step():
    inputs = np.linspace(-3e-3, 3e-3, 31)
    decisions = (inputs > 0.75e-3).astype(int)
    assert comparator.trip(inputs, decisions) == pytest.approx(0.7e-3)
    decisions = (inputs > -1.35e-3).astype(int)
    assert comparator.trip(inputs, decisions) == pytest.approx(-1.3e-3)


def test_trip_on_unequal_input_steps():
    inputs = [-2e-3, -1e-3, 0.5e-3, 3.5e-3]
    assert comparator.trip(inputs, [0, 0, 1, 1]) == pytest.approx(-0.25e-3)
    assert comparator.trip(inputs, [0, 1, 1, 1]) == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("decisions, message", [
    ([1, 1, 0, 0], "one step from 0 to 1"),
    ([0, 1, 0, 1], "one step from 0 to 1"),
    ([0, 0, 0, 0], "stays 0"),
    ([1, 1, 1, 1], "stays 1"),
    ([0, 0, 2, 1], "0 or 1"),
])
def test_trip_refuses_other_decision_patterns(decisions, message):
    with pytest.raises(ValueError, match=message):
        comparator.trip([-2e-3, -1e-3, 1e-3, 2e-3], decisions)


def test_trip_refuses_inputs_that_do_not_rise():
    with pytest.raises(ValueError, match="does not rise"):
        comparator.trip([-2e-3, -1e-3, -1e-3, 2e-3], [0, 0, 1, 1])
    with pytest.raises(ValueError, match="pair up"):
        comparator.trip([-2e-3, 2e-3], [0, 0, 1])


# SAMPLING

def test_sample_reads_the_input_at_each_edge_and_the_decision_after_it():
    inputs = [-2e-3, -1e-3, 0.4e-3, 1.5e-3, 2.5e-3]
    decisions = [0, 0, 1, 1, 1]
    time, strobe, hi, difference = strobed(inputs, decisions)
    read, decided = comparator.sample(time, strobe, hi, difference, VDD, len(inputs), PERIOD)
    assert read == pytest.approx(inputs)
    assert decided.tolist() == decisions
    assert comparator.trip(read, decided) == pytest.approx(-0.3e-3)


def test_sample_keeps_the_order_of_the_decisions():
    inputs = [-1e-3, 1e-3, -1e-3, 1e-3]
    time, strobe, hi, difference = strobed(inputs, [1, 0, 0, 1])
    assert comparator.sample(time, strobe, hi, difference, VDD, 4, PERIOD)[1].tolist() == [1, 0, 0, 1]
    time, strobe, hi, difference = strobed(inputs, [0, 1, 1, 0])
    assert comparator.sample(time, strobe, hi, difference, VDD, 4, PERIOD)[1].tolist() == [0, 1, 1, 0]


def test_sample_refuses_an_undecided_output():
    time, strobe, hi, difference = strobed([0.0, 1e-3], [0, 1], hi_level=(1, 0.5 * VDD))
    with pytest.raises(ValueError, match="undecided"):
        comparator.sample(time, strobe, hi, difference, VDD, 2, PERIOD)


def test_sample_refuses_a_missing_strobe_or_a_short_record():
    time, strobe, hi, difference = strobed([0.0, 1e-3, 2e-3], [0, 1, 1])
    with pytest.raises(ValueError, match="3 rising strobe edges, 4 expected"):
        comparator.sample(time, strobe, hi, difference, VDD, 4, PERIOD)
    keep = time < comparator.FIRST_STROBE + 2 * PERIOD + 0.2 * PERIOD
    with pytest.raises(ValueError, match="ends before"):
        comparator.sample(time[keep], strobe[keep], hi[keep], difference[keep], VDD, 3, PERIOD)


# SIMULATION OUTPUT

def test_result_drops_a_repeated_time():
    table = comparator.read_result(CASES / "comparator_result_repeat.txt", ["strobe", "hi", "avg_p", "avg_n"])
    assert table["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert table["hi"].tolist() == [0.0, 0.7, 0.7]
    assert table["avg_p"][1] == pytest.approx(0.352)


@pytest.mark.parametrize("name, message", [
    ("comparator_result_backwards.txt", "backwards"),
    ("comparator_result_short.txt", "finite columns"),
    ("wrdata_garbled.txt", "wrdata_garbled"),
    ("no_such_file.txt", "missing"),
])
def test_result_refuses_a_garbled_or_missing_file(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        comparator.read_result(CASES / name, ["strobe", "hi", "avg_p", "avg_n"])


# DECK

@pytest.fixture
def cells(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits/strongarm.sp").read_text() + (ROOT / "circuits/duty_avg.sp").read_text())
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.chdir(ROOT)


def test_wrappers_place_the_detector_at_a_dotted_path():
    lines, top = comparator.wrappers("xdet")
    assert lines == [] and top.split()[0] == "xdet" and top.split()[-1] == "duty_det"
    lines, top = comparator.wrappers("Xvco.xdet_i")
    assert lines[0].split()[:2] == [".subckt", "path_xvco"]
    assert lines[1].split()[0] == "xdet_i" and lines[1].split()[-1] == "duty_det"
    assert top.split()[0] == "xvco" and top.split()[-1] == "path_xvco"


@pytest.mark.parametrize("path", ["det", "xa..xb", "xa.b", "x a"])
def test_wrappers_refuse_other_paths(path):
    with pytest.raises(ValueError, match="instance path"):
        comparator.wrappers(path)


def test_deck_draws_the_offsets_of_the_named_instance(cells):
    text = comparator.deck(VDD, "xvco.xdet_i", list(range(16)), zero=True, level=0.35, period=PERIOD)
    assert ".ic v(xvco.xdet_i.xcmp.s)=0" in text
    _, table = mismatch.expand(text, seed=5)
    paths = {row[0] for row in table}
    assert "xvco.xdet_i.xcmp.nin1" in paths and "xvco.xdet_i.xavg.nnap" in paths
    assert not any(path.startswith("n") for path in paths)     # the bench's own devices stay nominal
    again = dict((row[0], row[2]) for row in mismatch.expand(
        comparator.deck(VDD, "xvco.xdet_i", [8, 8], zero=False, level=0.35, period=PERIOD,
                        difference=(-1e-3, 1e-3)), seed=5)[1])
    assert all(again[row[0]] == row[2] for row in table)


def test_deck_steps_the_code_before_each_strobe(cells):
    text = comparator.deck(VDD, "xdet", [0, 15, 8], zero=True, level=0.35, period=PERIOD)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vo")}
    change = comparator.FIRST_STROBE + PERIOD / 2
    assert lines["vo3"].startswith(f"vo3 o3_src 0 pwl(0 0.0000 {change:.5e} 0.0000")
    assert f"{change + PERIOD:.5e} 0.7000 {change + PERIOD + comparator.EDGE:.5e} 0.7000" in lines["vo3"]
    assert f"{change + PERIOD + comparator.EDGE:.5e} 0.0000" in lines["vo0"]
    assert "vzero zero_src 0 0.7" in text


# POWER

def test_power_over_whole_strobe_periods():
    edges = comparator.FIRST_STROBE + PERIOD * np.arange(5)
    time = np.linspace(0.0, edges[-1] + PERIOD, 20001)
    steady = np.full_like(time, -2e-6)
    assert comparator.mean_power(time, steady, VDD, edges) == pytest.approx(1.4e-6, rel=1e-6)
    # 10 fC drawn at each of the four strobes inside the span
    pulses = np.zeros_like(time)
    for edge in edges[:-1]:
        pulses[(time >= edge) & (time < edge + 1e-9)] = -10e-15 / 1e-9
    assert comparator.mean_power(time, pulses, VDD, edges) == pytest.approx(4 * 10e-15 * VDD / (4 * PERIOD), rel=0.01)


def test_power_refuses_a_record_that_misses_the_strobes():
    edges = comparator.FIRST_STROBE + PERIOD * np.arange(5)
    time = np.linspace(0.0, edges[-2], 101)
    with pytest.raises(ValueError, match="span"):
        comparator.mean_power(time, np.zeros_like(time), VDD, edges)
