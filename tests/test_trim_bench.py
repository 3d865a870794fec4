import numpy as np
import pytest

from benches import spice, trim

VDD = 0.7
PERIOD = 1 / trim.FREQUENCY
SAMPLE = 0.5e-12
EDGE = 10e-12
DELAY = 40e-12


def clock(time, duties, starts, delay=DELAY):
    """Output of a converter whose duty is duties[k] from starts[k] on, with 10 ps linear edges."""
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    high = np.asarray(duties)[index] / 100 * PERIOD
    # phase runs from one edge before the rising crossing, so both ramps are whole
    phase = np.mod(time - delay + EDGE, PERIOD) - EDGE
    rising = np.clip(phase / EDGE + 0.5, 0, 1)
    falling = np.clip((phase - high) / EDGE + 0.5, 0, 1)
    return VDD * (rising - falling)


def bench_table(duties, stop=None, current=-40e-6):
    starts, end = trim.slot_starts(trim.FREQUENCY)
    stop = end if stop is None else stop
    time = np.arange(0.0, stop + SAMPLE / 2, SAMPLE)
    phase = np.sin(2 * np.pi * time / PERIOD)
    return {
        "time": time,
        "out": clock(time, duties, np.asarray(starts)),
        "inp": VDD - 0.125 + 0.125 * phase,
        "inn": VDD - 0.125 - 0.125 * phase,
        "idse": np.full_like(time, current),
    }


LINEAR = 45.0 + 0.6 * np.arange(16)


# DUTY OF ONE WINDOW

def test_duty_of_a_known_clock():
    time = np.arange(0.0, 3e-9, SAMPLE)
    out = clock(time, [40.0], np.array([0.0]))
    assert trim.duty_pct(time, out, VDD / 2, 1e-9, 2e-9, PERIOD) == pytest.approx(40.0, abs=0.01)


def test_duty_of_the_inverted_clock_is_the_complement():
    time = np.arange(0.0, 3e-9, SAMPLE)
    out = VDD - clock(time, [40.0], np.array([0.0]))
    assert trim.duty_pct(time, out, VDD / 2, 1e-9, 2e-9, PERIOD) == pytest.approx(60.0, abs=0.01)


def test_duty_takes_the_last_cycles_only():
    time = np.arange(0.0, 3e-9, SAMPLE)
    out = clock(time, [40.0, 46.0], np.array([0.0, 1.5e-9]))
    assert trim.duty_pct(time, out, VDD / 2, 0.5e-9, 2.5e-9, PERIOD, cycles=2) == pytest.approx(46.0, abs=0.01)
    with pytest.raises(ValueError, match="needed"):
        trim.duty_pct(time, out, VDD / 2, 2.0e-9, 2.5e-9, PERIOD, cycles=2)


def test_duty_rejects_a_clock_at_twice_the_period():
    time = np.arange(0.0, 6e-9, SAMPLE)
    slow = clock(time / 2, [50.0], np.array([0.0]))
    with pytest.raises(ValueError, match="periods long"):
        trim.duty_pct(time, slow, VDD / 2, 1e-9, 3e-9, PERIOD)


def test_duty_rejects_a_window_without_a_whole_cycle():
    time = np.arange(0.0, 3e-9, SAMPLE)
    out = clock(time, [50.0], np.array([0.0]))
    with pytest.raises(ValueError):
        trim.duty_pct(time, out, VDD / 2, 1e-9, 1.2e-9, PERIOD)


def test_duty_rejects_a_value_that_is_not_finite():
    time = np.arange(0.0, 3e-9, SAMPLE)
    out = clock(time, [50.0], np.array([0.0]))
    out[3000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        trim.duty_pct(time, out, VDD / 2, 1e-9, 2e-9, PERIOD)


def test_duty_rejects_a_stuck_output():
    time = np.arange(0.0, 3e-9, SAMPLE)
    with pytest.raises(ValueError):
        trim.duty_pct(time, np.full_like(time, VDD), VDD / 2, 1e-9, 2e-9, PERIOD)


# CODES IN ONE TRANSIENT

def test_code_levels_are_offset_binary_from_t3():
    assert trim.code_levels(8, VDD) == {"t3": VDD, "t2": 0, "t1": 0, "t0": 0}
    assert trim.code_levels(5, VDD) == {"t3": 0, "t2": VDD, "t1": 0, "t0": VDD}
    with pytest.raises(ValueError):
        trim.code_levels(16, VDD)


def test_bit_source_steps_at_its_codes():
    starts, _ = trim.slot_starts(trim.FREQUENCY)
    line = trim.bit_source("t3", VDD, starts)
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points == [(0.0, 0.0), (pytest.approx(starts[8]), 0.0),
                      (pytest.approx(starts[8] + trim.BIT_EDGE), VDD)]


def test_code_duties_of_a_known_record():
    duties = trim.code_duties(bench_table(LINEAR), VDD)
    assert duties == pytest.approx(LINEAR, abs=0.01)


def test_code_duties_fail_on_a_short_run():
    starts, end = trim.slot_starts(trim.FREQUENCY)
    with pytest.raises(spice.SimulationError, match="before"):
        trim.code_duties(bench_table(LINEAR, stop=starts[12]), VDD)


def test_code_duties_fail_on_a_missing_edge():
    table = bench_table(LINEAR)
    starts, _ = trim.slot_starts(trim.FREQUENCY)
    table["out"][table["time"] > starts[15]] = VDD
    with pytest.raises(spice.SimulationError, match="code 15"):
        trim.code_duties(table, VDD)


# FIGURES

def test_figures_of_a_linear_trim():
    figures = trim.trim_figures(LINEAR)
    assert figures["step_max_pct"] == pytest.approx(0.6)
    assert figures["reach_low_pct"] == pytest.approx(4.8)
    assert figures["reach_high_pct"] == pytest.approx(4.2)
    assert figures["nonmonotonic_steps"] == 0


def test_figures_take_the_largest_step_wherever_it_is():
    for code in (1, 12):
        duties = LINEAR.copy()
        duties[code:] += 0.5
        assert trim.trim_figures(duties)["step_max_pct"] == pytest.approx(1.1)


def test_figures_count_a_reversal_and_take_its_size():
    duties = LINEAR.copy()
    duties[3], duties[4] = duties[4] + 0.4, duties[3]
    figures = trim.trim_figures(duties)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["step_max_pct"] == pytest.approx(1.6)
    assert figures["step_min_pct"] == pytest.approx(-1.0)


def test_figures_of_a_falling_trim():
    figures = trim.trim_figures(LINEAR[::-1])
    assert figures["nonmonotonic_steps"] == 15
    assert figures["reach_low_pct"] < 0
    assert figures["reach_high_pct"] < 0


def test_figures_reject_a_wrong_count_or_a_garbled_duty():
    with pytest.raises(ValueError, match="15 duties"):
        trim.trim_figures(LINEAR[:15])
    garbled = LINEAR.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        trim.trim_figures(garbled)
    with pytest.raises(ValueError):
        trim.trim_figures(LINEAR * 3)


# DELAY AND POWER

def test_delay_and_power_of_a_known_record():
    result = trim.delay_and_power(bench_table(LINEAR), VDD)
    assert result["delay_ps"] == pytest.approx(1e12 * DELAY, abs=0.1)
    assert result["dse_power_uw"] == pytest.approx(28.0, rel=1e-3)


def test_delay_and_power_fail_without_supply_current():
    with pytest.raises(spice.SimulationError, match="no current"):
        trim.delay_and_power(bench_table(LINEAR, current=0.0), VDD)
