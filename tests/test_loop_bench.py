import numpy as np
import pytest

from benches import loop, spice
from model import edge
from model import loop as loop_model

T = loop.T_REF


def test_regular_start_skips_the_divider_power_up():
    edges = np.array([0.17e-9, 1.12e-9, 2.625e-9, 2.625e-9 + T, 2.625e-9 + 2 * T])
    assert loop.regular_start(edges) == pytest.approx(2.625e-9)


def test_regular_start_needs_whole_periods():
    edges = np.array([0.0, 1.0e-9, 2.0e-9, 3.0e-9, 4.5e-9])
    with pytest.raises(spice.SimulationError):
        loop.regular_start(edges)


def test_start_timing_puts_the_reference_ahead_by_the_phase_error():
    forced = {"fb": np.array([0.2e-9, 2.6e-9, 2.6e-9 + T, 2.6e-9 + 2 * T]), "buffer_delay": 15e-12}
    hold, pad = loop.start_timing(forced, 25e-12)
    assert pad == pytest.approx(2.6e-9 - 25e-12 - 15e-12)
    assert hold[0] < 0.2e-9 < hold[1] < pad


def test_start_timing_holds_over_every_power_up_edge():
    forced = {"fb": np.array([0.5e-9, 1.1e-9, 2.6e-9, 2.6e-9 + T]), "buffer_delay": 15e-12}
    hold, _ = loop.start_timing(forced, 0.0)
    assert hold[0] < 0.5e-9 and 1.1e-9 < hold[1] < 2.6e-9


def test_start_timing_needs_no_hold_without_power_up_edges():
    forced = {"fb": np.array([2.6e-9, 2.6e-9 + T, 2.6e-9 + 2 * T]), "buffer_delay": 15e-12}
    hold, _ = loop.start_timing(forced, 0.0)
    assert hold is None


def test_start_timing_fails_when_power_up_edges_reach_the_reference():
    forced = {"fb": np.array([2.55e-9, 2.6e-9, 2.6e-9 + T, 2.6e-9 + 2 * T]), "buffer_delay": 15e-12}
    with pytest.raises(spice.SimulationError):
        loop.start_timing(forced, 0.0)


def test_reference_steps_later_after_the_given_cycle():
    text = loop.reference_pwl(1e-9, 4, 0.7, step_after=2, step=40e-12)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    rising = values[1::4, 0] + loop.EDGE / 2
    assert np.diff(rising) == pytest.approx([T, T + 40e-12, T])


def test_band_bits_most_significant_first():
    assert loop.bits(8, 4) == [1, 0, 0, 0]
    assert loop.bits(3, 4) == [0, 0, 1, 1]


def test_after_start_keeps_edges_near_the_first_reference():
    fb = np.array([0.1e-9, 1.1e-9, 2.6e-9, 6.6e-9])
    ref = np.array([2.58e-9, 6.58e-9])
    assert list(loop.after_start(fb, ref)) == [2.6e-9, 6.6e-9]


def test_model_step_starts_one_step_behind_and_recovers():
    params = edge.load("tt")
    vctrl = params.locked_vctrl(8, 16)
    errors = loop.model_step_errors(params, 8, vctrl, -2e-12, 12)
    assert errors.size == 12
    assert errors[0] == pytest.approx(-2e-12 - loop.REFERENCE_STEP, abs=1.5e-12)
    assert errors[-1] > errors[0] + 0.5 * loop.REFERENCE_STEP


def test_after_start_drops_edges_before_the_release():
    fb = np.array([0.90e-9, 1.9e-9, 5.9e-9])
    ref = np.array([1.878e-9, 5.878e-9])
    assert list(loop.after_start(fb, ref, release=1.02e-9)) == [1.9e-9, 5.9e-9]


def test_preset_search_keeps_the_nearer_of_two_bands_that_point_at_each_other(monkeypatch, tmp_path):
    at_mid = {7: 3.885e9, 8: 4.120e9}
    corner = {"name": "ff", "vdd": 0.735}

    def forced(corner, folder, band, vctrl, tag, state):
        assert state == band
        return {"frequency": at_mid[band] + 2.0e9 * (vctrl - corner["vdd"] / 2)}

    monkeypatch.setattr(loop, "start_state", lambda corner, folder, band: band)
    monkeypatch.setattr(loop, "forced_run", forced)
    band, vctrl, kvco, result, runs, state = loop.find_preset(corner, str(tmp_path))
    assert band == 7 and state == 7
    assert vctrl == pytest.approx(0.3675 + 0.115 / 2.0, abs=1e-4)
    assert runs <= 5


def test_a_stall_moves_every_later_deck_to_the_fallback_step(monkeypatch, tmp_path):
    names = []

    def run(text, name, folder):
        names.append(name)
        if f" 0 {loop.MAX_STEP:.3e}\n" in text:
            raise spice.SimulationError(f"{name}: doAnalyses: TRAN: Timestep too small")
        assert f" 0 {loop.FALLBACK_STEP:.3e}\n" in text
        return ""

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.spice, "netlist_includes", lambda: "")
    monkeypatch.setattr(loop.spice, "circuit_include", lambda level: "")
    monkeypatch.setattr(loop, "STEP", {"max": loop.MAX_STEP})
    corner = {"vdd": 0.7}

    def settling_run():
        text = loop.deck(corner, 8, "0 0 1e-9 0.7", 1e-9, str(tmp_path / "loop.raw"))
        loop.simulate(text, "loop", str(tmp_path))
        return loop.STEP["max"]

    assert loop.on_one_step(settling_run) == loop.FALLBACK_STEP
    assert names == ["loop", "loop_fallback"]


def test_lock_run_settles_longer_for_a_slower_loop():
    slow = loop_model.design(16, kvco=1.6e9, r=3.3e3, c1=36e-12)
    fast = loop_model.design(16, kvco=2.6e9, r=3.3e3, c1=36e-12)
    assert loop.lock_settle_cycles(slow) > loop.lock_settle_cycles(fast) >= loop.LOCKED_CYCLES


def test_lock_run_leaves_the_model_settled_within_half_the_row():
    model = loop_model.design(16, kvco=1.8e9, r=3.3e3, c1=36e-12)
    settle = loop.lock_settle_cycles(model)
    for vctrl_error in (-loop.LOCK_VCTRL_AIM, 0.0, loop.LOCK_VCTRL_AIM):
        drift = loop_model.drift_after(model, settle + loop.LOCKED_CYCLES, loop.PHASE_ERROR, vctrl_error)
        assert abs(drift) <= loop.SETTLED_DRIFT
    early = loop_model.drift_after(model, settle + loop.LOCKED_CYCLES - 8, loop.PHASE_ERROR, -loop.LOCK_VCTRL_AIM)
    assert abs(early) > loop.SETTLED_DRIFT


def test_no_operating_point_by_source_stepping_runs_again_with_gmin_stepping(monkeypatch, tmp_path):
    names = []

    def run(text, name, folder):
        names.append(name)
        if loop.SOURCE_STEPPING in text:
            raise spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return ""

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.spice, "netlist_includes", lambda: "")
    monkeypatch.setattr(loop.spice, "circuit_include", lambda level: "")
    monkeypatch.setattr(loop, "STEP", {"max": loop.MAX_STEP})
    text = loop.deck({"vdd": 0.7}, 8, "0 0 1e-9 0.7", 1e-9, str(tmp_path / "loop.raw"))
    assert loop.SOURCE_STEPPING in text
    loop.simulate(text, "loop", str(tmp_path))
    assert names == ["loop", "loop_gmin"]
    assert loop.STEP["max"] == loop.MAX_STEP


def test_the_start_state_keeps_gmin_stepping(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.spice, "netlist_includes", lambda: "")
    monkeypatch.setattr(loop.spice, "circuit_include", lambda level: "")
    text = loop.deck({"vdd": 0.7}, 8, "0 0 1 0", 0.0, str(tmp_path / "state.raw"), op_only=True)
    assert loop.SOURCE_STEPPING not in text
