import re
from pathlib import Path

import pytest

from benches import spice, vc_monitor

CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"
VDD = 0.7
LEVELS = {"low": 0.22, "high": 0.48}
SWITCH_SHARE = 0.4e3        # Ohm taken out of Rbot for the string switch


def ideal(trip, direction, after, calls=None):
    """decide(offset) of a comparator without offset noise that trips at `trip` from the level."""
    def decide(offset):
        if calls is not None:
            calls.append(offset)
        beyond = offset > trip if direction > 0 else offset < trip
        return (after if beyond else 1 - after), offset
    return decide


# SEARCH

@pytest.mark.parametrize("name, output, level, direction, after", vc_monitor.CROSSINGS)
@pytest.mark.parametrize("trip", [-11.9e-3, -7.3e-3, -0.2e-3, 0.4e-3, 5.1e-3, 11.8e-3])
def test_bisect_finds_the_trip_within_half_an_interval(name, output, level, direction, after, trip):
    found = vc_monitor.bisect(ideal(trip, direction, after), direction, after)
    assert found == pytest.approx(trip, abs=vc_monitor.SPAN / 2 ** vc_monitor.PROBES + 1e-12)


def test_bisect_probes_four_times_inside_and_once_more_at_an_end():
    calls = []
    vc_monitor.bisect(ideal(2e-3, +1, 0, calls), +1, 0)
    assert len(calls) == vc_monitor.PROBES
    calls = []
    vc_monitor.bisect(ideal(11.5e-3, +1, 0, calls), +1, 0)
    assert calls[-1] == pytest.approx(vc_monitor.SPAN)
    assert len(calls) == vc_monitor.PROBES + 1


def test_bisect_keeps_the_offset_a_retry_moved_to():
    exact = ideal(-3.7e-3, +1, 0)

    def moved(offset):
        decision, _ = exact(offset + vc_monitor.RETRY_SHIFT)
        return decision, offset + vc_monitor.RETRY_SHIFT

    found = vc_monitor.bisect(moved, +1, 0)
    assert found == pytest.approx(-3.7e-3, abs=vc_monitor.SPAN / 2 ** vc_monitor.PROBES + vc_monitor.RETRY_SHIFT)


@pytest.mark.parametrize("direction, after", [(+1, 0), (-1, 1), (+1, 1), (-1, 0)])
@pytest.mark.parametrize("trip", [-13e-3, 12.5e-3])
def test_bisect_refuses_a_trip_beyond_the_span(direction, after, trip):
    with pytest.raises(ValueError, match="beyond the span"):
        vc_monitor.bisect(ideal(trip, direction, after), direction, after)


# JUDGING A SEED

def test_judge_finds_each_trip_error_and_window_distance():
    trips = {"low_up": 0.2160, "low_down": 0.2170, "high_up": 0.4870, "high_down": 0.4860}
    results = vc_monitor.judge(LEVELS, trips, VDD)
    assert results["low_up"]["error_mv"] == pytest.approx(-4.0)
    assert results["low_down"]["window_mv"] == pytest.approx(-3.0)
    assert results["high_up"]["error_mv"] == pytest.approx(7.0)
    assert results["high_down"]["window_mv"] == pytest.approx(6.0)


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


# DECK

def test_held_decision_sets_the_latch():
    assert vc_monitor.latch_state(VDD, "xlow", 1) == ["v(xmon.xlow.s)=0.7", "v(xmon.xlow.sb)=0"]
    assert vc_monitor.latch_state(VDD, "xhigh", 0) == ["v(xmon.xhigh.s)=0", "v(xmon.xhigh.sb)=0.7"]


def test_deck_holds_vctrl_and_ends_before_the_strobe_falls(monkeypatch):
    monkeypatch.setattr(spice, "netlist_includes", lambda: "")
    monkeypatch.setattr(spice, "circuit_include", lambda name: "")
    text = vc_monitor.deck(VDD, 1.0, 1.0, vctrl=0.2215, held=(1, 0))
    assert "vramp ramp 0 0.221500" in text
    assert "xbias" not in text
    assert "v(xmon.xlow.s)=0.7" in text and "v(xmon.xhigh.s)=0" in text
    assert "venable enable 0 0.7" in text
    assert "xmon vctrl strobe vc_low vc_high enable vdd 0 vc_monitor" in text
    stop = float(re.search(r"^tran 1p (\S+)", text, re.M).group(1))
    assert stop < vc_monitor.FIRST_STROBE + vc_monitor.T_REF / 2


# CIRCUIT

def ports(text, name):
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


def test_top_level_wires_every_monitor_port():
    monitor = ports((CIRCUITS / "vc_monitor.sp").read_text(), "vc_monitor")
    line = re.search(r"^Xmon (.*) vc_monitor$", (CIRCUITS / "pll_core.sp").read_text(), re.M).group(1).split()
    assert monitor == ["vctrl", "strobe", "vc_low", "vc_high", "enable", "vdd", "vss"]
    assert len(line) == len(monitor)
    assert line[monitor.index("enable")] == "enable"


def string_ohms():
    """Rtop, Rmid and Rbot at rscale 1, with the string switch's share on Rbot."""
    text = (CIRCUITS / "vc_monitor.sp").read_text()
    ohms = {name: 1e3 * float(value)
            for name, value in re.findall(r"^R(top|mid|bot) \S+ \S+ \{([\d.]+)k\*rscale\}", text, re.M)}
    ohms["bot"] += SWITCH_SHARE
    return ohms


def test_divider_levels_stay_near_the_window_ends_over_the_supply():
    ohms = string_ohms()
    total = sum(ohms.values())
    for vdd in (0.665, 0.7, 0.735):
        assert abs(vdd * ohms["bot"] / total - vc_monitor.WINDOW_EDGE) < 11.5e-3
        assert abs(vdd * (ohms["bot"] + ohms["mid"]) / total - (vdd - vc_monitor.WINDOW_EDGE)) < 11.5e-3


def test_string_is_55_65_55_kohm_with_the_switch():
    assert string_ohms() == pytest.approx({"top": 55e3, "mid": 65e3, "bot": 55e3})


def test_enable_opens_the_string_at_its_foot():
    text = (CIRCUITS / "vc_monitor.sp").read_text()
    assert re.search(r"^Rbot lo_ref foot ", text, re.M)
    assert re.search(r"^N\S+ foot enable vss vss nmos_lvt l=20n nfin=\d+ ", text, re.M)
    assert not re.search(r"^R\S+ .*\bvss\b", text, re.M)


# LEVELS

def test_levels_read_from_the_operating_point():
    assert vc_monitor.read_levels(CASES / "vc_monitor_levels_good.txt") == {"low": 0.22461, "high": 0.47622}


@pytest.mark.parametrize("name", ["vc_monitor_levels_nan.txt", "vc_monitor_levels_short.txt", "wrdata_garbled.txt",
                                  "no_such_file.txt"])
def test_levels_refuse_a_garbled_or_missing_file(name):
    with pytest.raises(spice.SimulationError):
        vc_monitor.read_levels(CASES / name)
