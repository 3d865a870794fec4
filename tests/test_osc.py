import numpy as np
import pytest

from benches import osc, spice

VDD = 0.7


def ring_table(frequency, cycles=30, swing=0.2, current=1e-3, steps=200, drift=0.0):
    time = np.arange(int(cycles * steps)) / (steps * frequency)
    phase = 2 * np.pi * frequency * time * (1 + drift * time / time[-1])
    return {
        "time": time,
        "s1p": VDD - swing / 2 + swing / 2 * np.sin(phase),
        "s1n": VDD - swing / 2 - swing / 2 * np.sin(phase),
        "iring": -current * np.ones_like(time),
        "iconv": -current / 4 * np.ones_like(time),
    }


def test_overlap_is_a_share_of_the_narrower_band():
    assert osc.overlap_pct((3.0, 3.4), (3.2, 3.8)) == pytest.approx(50.0)
    assert osc.overlap_pct((3.2, 3.8), (3.0, 3.4)) == pytest.approx(50.0)


def test_overlap_of_disjoint_bands_is_negative():
    assert osc.overlap_pct((3.0, 3.2), (3.3, 3.5)) < 0


def test_overlap_of_a_dead_band_is_zero():
    assert osc.overlap_pct((3.0, 3.0), (3.0, 3.5)) == 0.0


def test_oscillation_frequency_and_power():
    result = osc.oscillation(ring_table(4.0e9), VDD)
    assert result["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["ring_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["conv_mw"] == pytest.approx(0.175, rel=1e-3)


def test_oscillation_rejects_a_small_swing():
    with pytest.raises(spice.SimulationError):
        osc.oscillation(ring_table(4.0e9, swing=0.02), VDD)


def test_oscillation_rejects_a_drifting_period():
    with pytest.raises(spice.SimulationError):
        osc.oscillation(ring_table(4.0e9, drift=0.2), VDD)


def test_oscillation_rejects_too_few_cycles():
    with pytest.raises(spice.SimulationError):
        osc.oscillation(ring_table(4.0e9, cycles=10), VDD)


def test_rising_crossings_of_a_differential_sine():
    table = ring_table(2.0e9, cycles=4)
    edges = osc.rising_crossings(table["time"], table["s1p"] - table["s1n"])
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 0.5e-9), rel=1e-6)


def test_step_response_sign_and_settling():
    starts = np.arange(0, 8e-9, 0.25e-9)
    frequencies = np.where(starts < 3e-9, 4.0e9, 4.0e9 + 40e6 * (1 - np.exp(-(starts - 3e-9) / 0.5e-9)))
    before, first, after, settle = osc.step_response(starts, frequencies, 3e-9)
    assert before == pytest.approx(4.0e9)
    assert after > before
    assert 0.25e-9 <= settle <= 1.0e-9
