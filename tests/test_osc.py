from pathlib import Path

import numpy as np
import pytest

from benches import osc, spice

VDD = 0.7
CASES = Path(__file__).parent / "cases"


def ring_table(frequency, cycles=30, swing=0.2, current=1e-3, steps=200, drift=0.0, bias_step=0.0):
    time = np.arange(int(cycles * steps)) / (steps * frequency)
    phase = 2 * np.pi * frequency * time * (1 + drift * time / time[-1])
    moved = np.where(time > 0, bias_step, 0.0)
    return {
        "time": time,
        "s1p": VDD - swing / 2 + swing / 2 * np.sin(phase),
        "s1n": VDD - swing / 2 - swing / 2 * np.sin(phase),
        "iring": -current * np.ones_like(time),
        "iconv": -current / 4 * np.ones_like(time),
        "nbias": 0.37 + moved,
        "vswing": 0.45 - moved,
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


def test_oscillation_drift_of_a_slow_chirp():
    # The frequency rises as 1 + 2 d t / T over 30 cycles, and the centres of the two halves of
    # the measured cycles lie half a window apart.
    expected = 2 * 1e-3 * (osc.MEASURE_CYCLES / 2) / 30
    rising = osc.oscillation(ring_table(4.0e9, drift=1e-3), VDD)
    assert rising["drift"] == pytest.approx(expected, rel=0.05)
    falling = osc.oscillation(ring_table(4.0e9, drift=-1e-3), VDD)
    assert falling["drift"] == pytest.approx(-expected, rel=0.05)


def test_oscillation_rejects_a_drift_inside_the_period_spread():
    with pytest.raises(spice.SimulationError, match="drifts"):
        osc.oscillation(ring_table(4.0e9, drift=6e-3), VDD)


def test_oscillation_bias_shift_against_the_operating_point():
    steady = osc.oscillation(ring_table(4.0e9), VDD)
    assert steady["bias_shift_v"] == pytest.approx(0.0, abs=1e-12)
    small = osc.oscillation(ring_table(4.0e9, bias_step=5e-6), VDD)
    assert small["bias_shift_v"] == pytest.approx(5e-6, rel=1e-6)
    with pytest.raises(spice.SimulationError, match="bias moved"):
        osc.oscillation(ring_table(4.0e9, bias_step=-50e-6), VDD)


def test_oscillation_rejects_a_small_swing():
    with pytest.raises(spice.SimulationError):
        osc.oscillation(ring_table(4.0e9, swing=0.02), VDD)


def test_oscillation_rejects_a_drifting_period():
    with pytest.raises(spice.SimulationError):
        osc.oscillation(ring_table(4.0e9, drift=0.2), VDD)


def test_oscillation_rejects_too_few_cycles():
    needed = osc.SETTLE_CYCLES + osc.MEASURE_CYCLES + 1
    osc.oscillation(ring_table(4.0e9, cycles=needed + 1), VDD)
    with pytest.raises(spice.SimulationError, match="cycles"):
        osc.oscillation(ring_table(4.0e9, cycles=needed - 1), VDD)


def test_short_run_frequency_plans_a_slow_ring_again():
    needed = osc.SETTLE_CYCLES + osc.MEASURE_CYCLES + 1
    assert osc.short_run_frequency(ring_table(1.2e9, cycles=needed - 2)) == pytest.approx(1.2e9, rel=1e-4)
    assert osc.short_run_frequency(ring_table(0.6e9, cycles=5)) == pytest.approx(0.6e9, rel=1e-4)
    assert osc.short_run_frequency(ring_table(1.2e9, cycles=needed + 1)) is None
    assert osc.short_run_frequency(ring_table(1.2e9, cycles=2)) is None


def test_plan_covers_the_given_frequency():
    fstop, step = osc.plan(0, False, 1.0e9)
    cycles = osc.SETTLE_CYCLES + osc.MEASURE_CYCLES + 2
    assert fstop * 1.0e9 == pytest.approx(cycles / (1 - osc.GUESS_SPREAD))
    assert step == osc.MAX_STEP
    assert osc.plan(0, False) != (fstop, step)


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


def test_solver_counts_take_the_session_totals():
    counts = osc.solver_counts((CASES / "osc_rusage_two_runs.log").read_text())
    assert counts == {"timepoints": 362, "iterations": 1400, "rejected": 3, "analysis_s": 1.99949}


def test_solver_counts_fail_on_a_missing_or_garbled_count():
    with pytest.raises(spice.SimulationError, match="Rejected timepoints"):
        osc.solver_counts((CASES / "osc_rusage_no_rejected.log").read_text())
    with pytest.raises(spice.SimulationError, match="unreadable"):
        osc.solver_counts((CASES / "osc_rusage_garbled.log").read_text())
    with pytest.raises(spice.SimulationError):
        osc.solver_counts("")


def test_ring_deck_starts_both_converter_latches_decided(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    deck = osc.ring_deck(VDD, [("band01_low", 1, 0.22, 7e-9, 3e-12)]).splitlines()
    assert ".ic v(xconvi.cp)=0.7 v(xconvi.cn)=0 v(xconvq.cp)=0.7 v(xconvq.cn)=0" in deck
    assert ".options klu rshunt=1e9 method=trap" in deck
