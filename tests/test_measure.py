import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.spice import SimulationError, read_raw, read_table

CASES = Path(__file__).parent / "cases"
F_REF = 250e6
F_OUT = 4e9
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT
PS = 1e-12


def modulated_clock(beta, count=512, theta=0.7, slope=0.0, harmonic=0.0):
    index = np.arange(count)
    nominal = index * T_OUT
    phase = (beta * np.sin(2 * np.pi * F_REF * nominal + theta)
             + harmonic * np.sin(4 * np.pi * F_REF * nominal + 0.3))
    return 1e-9 + nominal + phase / (2 * np.pi * F_OUT) + slope * index


def reference(count=40, start=2e-9):
    return start + np.arange(count) * T_REF


# CROSSINGS

def test_crossings_sine_rising_and_falling():
    frequency = 4e9
    time = np.arange(0.3e-12, 1e-9, 1.0e-12)  # grid offset so no sample sits on a crossing
    value = np.sin(2 * np.pi * frequency * time)

    rising = measure.crossings(time, value, 0.5, rising=True)
    falling = measure.crossings(time, value, 0.5, rising=False)

    cycles = np.arange(4)
    expected_rising = (cycles + 1 / 12) / frequency
    expected_falling = (cycles + 5 / 12) / frequency
    assert rising.size == 4 and falling.size == 4
    assert np.max(np.abs(rising - expected_rising)) < 0.1 * PS
    assert np.max(np.abs(falling - expected_falling)) < 0.1 * PS


def test_crossings_interpolates_between_samples():
    edges = measure.crossings([0.0, 10e-12, 20e-12], [0.0, 0.1, 0.5], 0.3)
    assert edges == pytest.approx([15e-12], abs=1e-16)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-12, math.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, math.nan, 1.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
])
def test_crossings_rejects_bad_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


def test_crossings_without_a_crossing_fails():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1e-12, 2e-12], [0.0, 0.2, 0.1], 0.5)


# PHASE ERRORS

@pytest.mark.parametrize("offset", [5 * PS, -5 * PS])
def test_phase_errors_sign(offset):
    ref = reference()
    times, errors = measure.phase_errors(ref, ref + offset)
    assert times.size == ref.size
    assert np.max(np.abs(errors - offset)) < 1e-3 * PS


def test_phase_errors_accepts_a_shorter_feedback_record():
    ref = reference()
    times, errors = measure.phase_errors(ref, ref[3:-2] + 5 * PS)
    assert np.array_equal(times, ref[3:-2])
    assert np.allclose(errors, 5 * PS, rtol=0, atol=1e-3 * PS)


def test_phase_errors_dropped_feedback_edge_fails():
    ref = reference()
    fb = np.delete(ref + 5 * PS, 20)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_phase_errors_extra_feedback_edge_fails():
    ref = reference()
    fb = np.sort(np.append(ref + 5 * PS, ref[20] + 60 * PS))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_phase_errors_missing_reference_edge_fails():
    ref = reference()
    with pytest.raises(ValueError):
        measure.phase_errors(np.delete(ref, 20), ref + 5 * PS)


@pytest.mark.parametrize("ref, fb", [
    ([], reference()),
    (reference(), []),
    (np.where(np.arange(40) == 7, math.nan, reference()), reference()),
    (reference(), np.where(np.arange(40) == 7, math.nan, reference())),
    (reference()[::-1], reference()),
    (reference(), reference()[::-1]),
])
def test_phase_errors_rejects_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# SETTLING

def test_settle_figures_decaying_series():
    ratio = 0.9
    errors = 40 * PS * ratio ** np.arange(96)
    figures = measure.settle_figures(errors)

    def block_mean(first):
        return 40 * ratio ** first * (1 - ratio ** 16) / (1 - ratio) / 16

    assert figures.phase_ps == pytest.approx(40 * ratio ** 64, rel=1e-9)
    assert figures.drift_ps == pytest.approx(block_mean(80) - block_mean(64), rel=1e-9)
    assert figures.drift_ps < 0


@pytest.mark.parametrize("position", [-32, -1])
def test_settle_figures_worst_early_or_late(position):
    errors = np.full(96, 1.0 * PS)
    errors[-33] = 50 * PS  # just outside the measured window
    errors[position] = -7 * PS
    errors[-32 if position == -1 else -1] = 4 * PS
    assert measure.settle_figures(errors).phase_ps == pytest.approx(7.0, abs=1e-9)


def test_settle_figures_drift_sign():
    rising = np.concatenate([np.zeros(64), np.full(16, 1 * PS), np.full(16, 3 * PS)])
    assert measure.settle_figures(rising).drift_ps == pytest.approx(2.0, abs=1e-9)
    assert measure.settle_figures(-rising).drift_ps == pytest.approx(-2.0, abs=1e-9)


def test_settle_figures_too_short_fails():
    with pytest.raises(ValueError):
        measure.settle_figures(np.zeros(31))
    with pytest.raises(ValueError):
        measure.settle_figures([math.nan] * 40)


# DETERMINISTIC JITTER

def folded_pattern():
    pattern = np.random.default_rng(7).uniform(-1, 1, 16)
    pattern = (pattern - pattern.min()) / (pattern.max() - pattern.min()) * 3.0 - 1.0
    return pattern * PS


def pattern_clock(pattern, repeats=32, drift=0.02 * PS):
    index = np.arange(pattern.size * repeats)
    return 1e-9 + index * (T_OUT + drift) + np.tile(pattern, repeats)


def test_deterministic_jitter_known_pattern():
    assert measure.deterministic_jitter(pattern_clock(folded_pattern())) == pytest.approx(3.0, abs=0.01)


def test_deterministic_jitter_permuted_pattern():
    pattern = np.random.default_rng(11).permutation(folded_pattern())
    assert measure.deterministic_jitter(pattern_clock(pattern)) == pytest.approx(3.0, abs=0.01)


def test_deterministic_jitter_two_periods():
    edges = pattern_clock(folded_pattern(), repeats=2, drift=0.3 * PS)
    assert measure.deterministic_jitter(edges) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_deterministic_jitter_worst_slot_first_or_last(order):
    pattern = np.linspace(0.3, -0.4, 16)
    pattern[0] = 2.1
    pattern = pattern[::order] * PS
    assert measure.deterministic_jitter(pattern_clock(pattern)) == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("count", [16, 16 * 32 + 3, 0])
def test_deterministic_jitter_needs_whole_periods(count):
    with pytest.raises(ValueError):
        measure.deterministic_jitter(1e-9 + np.arange(count) * T_OUT)


# SPUR

@pytest.mark.parametrize("theta", [0.0, 0.7, 2.5])
def test_spur_minus_40(theta):
    spur = measure.spur_dbc(modulated_clock(2e-2, theta=theta), F_REF)
    assert spur == pytest.approx(-40.0, abs=0.2)


def test_spur_minus_30():
    beta = 2 * 10 ** (-30 / 20)
    assert measure.spur_dbc(modulated_clock(beta), F_REF) == pytest.approx(-30.0, abs=0.2)


def test_spur_not_off_by_a_factor_of_two():
    assert abs(measure.spur_dbc(modulated_clock(2e-2), F_REF) - (-34.0)) > 5.0


def test_spur_removes_a_frequency_offset():
    edges = modulated_clock(2e-2, count=520, slope=0.05 * PS)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.2)


def test_spur_ignores_the_second_harmonic():
    edges = modulated_clock(2e-2, harmonic=2 * 10 ** (-30 / 20))
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.2)


def test_spur_two_reference_periods():
    assert measure.spur_dbc(modulated_clock(2e-2, count=32), F_REF) == pytest.approx(-40.0, abs=0.2)


def test_spur_too_short_fails():
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated_clock(2e-2, count=24), F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc([], F_REF)


# COUNT

def output_clock(offset=37 * PS):
    return reference(count=12, start=2e-9)[0] - T_REF + offset + np.arange(16 * 12) * T_OUT


def test_count_error_exact():
    assert measure.count_error(output_clock(), reference(count=12), 16) == 0
    assert measure.count_error(output_clock(), reference(count=12), 14) == 2


@pytest.mark.parametrize("position", [20, 150])
def test_count_error_extra_edge(position):
    out = output_clock()
    extra = np.sort(np.append(out, out[position] + 0.4 * T_OUT))
    assert measure.count_error(extra, reference(count=12), 16) == 1


@pytest.mark.parametrize("position", [20, 150])
def test_count_error_missing_edge(position):
    out = np.delete(output_clock(), position)
    assert measure.count_error(out, reference(count=12), 16) == 1


def test_count_error_edges_on_the_reference_edges():
    period = np.arange(16 * 12) // 16
    out = output_clock(offset=0.0) + np.where(period % 2, 0.5 * PS, -0.5 * PS)
    assert measure.count_error(out, reference(count=12), 16) == 0


def test_count_error_without_a_whole_period_fails():
    with pytest.raises(ValueError):
        measure.count_error(output_clock()[:20], reference(count=12), 16)
    with pytest.raises(ValueError):
        measure.count_error([], reference(count=12), 16)


# CORRECTION SIGN

def step_response(step, gain):
    """Errors before and after a reference step; gain > 0 corrects, gain < 0 diverges."""
    before = np.full(32, 3 * PS)
    cycles = np.arange(32)
    after = 3 * PS - step * (1 - gain * (1 - np.exp(-cycles / 6)))
    return before, after


@pytest.mark.parametrize("step", [40 * PS, -40 * PS])
def test_correction_sign_correcting(step):
    assert measure.correction_sign(*step_response(step, 0.9), step) == 1


@pytest.mark.parametrize("step", [40 * PS, -40 * PS])
@pytest.mark.parametrize("gain", [-0.8, 0.0])
def test_correction_sign_wrong_direction_or_dead(step, gain):
    assert measure.correction_sign(*step_response(step, gain), step) == -1


def test_correction_sign_step_not_seen_fails():
    before, after = step_response(40 * PS, 0.9)
    with pytest.raises(ValueError):
        measure.correction_sign(before, after, -40 * PS)
    with pytest.raises(ValueError):
        measure.correction_sign(before, after, 0.0)
    with pytest.raises(ValueError):
        measure.correction_sign([], after, 40 * PS)


# SIMULATION OUTPUT

def test_read_table_good_file():
    table = read_table(CASES / "wrdata_good.txt", ["ref", "fb"])
    assert measure.crossings(table["time"], table["ref"], 0.35) == pytest.approx([15 * PS], abs=1e-3 * PS)
    assert measure.crossings(table["time"], table["fb"], 0.35) == pytest.approx([25 * PS], abs=1e-3 * PS)


def test_read_table_missing_file_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "wrdata_absent.txt", ["ref", "fb"])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_truncated.txt", "wrdata_empty.txt"])
def test_read_table_garbled_file_fails(name):
    with pytest.raises((SimulationError, ValueError)):
        read_table(CASES / name, ["ref", "fb"])


def test_read_table_wrong_vector_count_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "wrdata_good.txt", ["ref", "fb", "out"])


def test_nan_in_simulation_output_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "wrdata_nan.txt", ["ref", "fb"])
    data = np.loadtxt(CASES / "wrdata_nan.txt")
    with pytest.raises(ValueError):
        measure.crossings(data[:, 0], data[:, 1], 0.35)


def write_raw(path, columns, points=None, binary=True):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = ["Title: * raw case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            handle.write("".join(f" {row[0]:.8e}\n" for row in data).encode())


RAW_COLUMNS = {"time": np.array([0.0, 10e-12, 20e-12, 30e-12]), "v(ref)": np.array([0.0, 0.2, 0.5, 0.7])}


def test_read_raw_good_file(tmp_path):
    write_raw(tmp_path / "good.raw", RAW_COLUMNS)
    waves = read_raw(tmp_path / "good.raw")
    assert measure.crossings(waves["time"], waves["v(ref)"], 0.35) == pytest.approx([15 * PS], abs=1e-3 * PS)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("points, binary", [(6, True), (4, False)])
def test_read_raw_short_or_ascii_file_fails(tmp_path, points, binary):
    write_raw(tmp_path / "bad.raw", RAW_COLUMNS, points=points, binary=binary)
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "bad.raw")
