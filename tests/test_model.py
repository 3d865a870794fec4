import os

import numpy as np
import pytest

from model import loop as loop_model

CORNERS = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_preset_error_leaves_under_1ps_drift(name):
    rscale, cscale = CORNERS[name]
    loop = loop_model.design(16, rscale, cscale, kvco=2.0e9 / rscale)
    cycles = loop_model.settle_cycles(loop, 25e-12, 2e-3) + 32
    assert abs(loop_model.drift_after(loop, cycles, 25e-12, 2e-3)) < 1e-12


def test_short_run_does_not_settle():
    loop = loop_model.design(16)
    assert abs(loop_model.drift_after(loop, 32, 50e-12, 10e-3)) > 2e-12


def test_settling_has_a_floor_of_96_cycles():
    assert loop_model.settle_cycles(loop_model.design(16)) >= 96


def test_crossover_matches_hand_figure():
    # Icp R Kvco / N = 80 uA * 4 kOhm * 1.5 GHz/V / 16 = 30 Mrad/s, 4.8 MHz without the poles
    loop = loop_model.design(16, kvco=1.5e9)
    assert 4.0e6 < loop_model.crossover(loop) < 4.9e6


def test_phase_margin_counts_the_sampling_delay():
    loop = loop_model.design(16, kvco=1.5e9)
    slow_reference = loop_model.Loop(**{**loop.__dict__, "f_ref": 50e6})
    assert loop_model.phase_margin_deg(slow_reference) < loop_model.phase_margin_deg(loop) - 5


def test_error_sign_follows_the_step():
    loop = loop_model.design(16)
    t = np.arange(0, 8) * loop.t_ref
    assert loop_model.phase_error(loop, t, 25e-12, 0.0)[1] > 0
    assert loop_model.phase_error(loop, t, -25e-12, 0.0)[1] < 0


# MEASURED PARAMETERS

def test_measured_loop_takes_the_pump_at_the_locked_vctrl():
    from model import edge
    params = edge.load(os.path.join(os.path.dirname(__file__), "cases", "edge_params.json"))
    loop = loop_model.measured(params, 16, 8)
    assert loop.icp == pytest.approx(80e-6)
    assert loop.kvco == pytest.approx(2.0e9, rel=1e-6)
    assert loop.replica_pole == pytest.approx(500e6)
    assert loop.c2 == pytest.approx(2.8e-12)
    wider = loop_model.measured(params, 16, 8, kvco=4.0e9)
    assert loop_model.closed_loop_bandwidth(wider) > 1.5 * loop_model.closed_loop_bandwidth(loop)


def test_measured_loop_refuses_an_unreachable_band():
    from model import edge
    params = edge.load(os.path.join(os.path.dirname(__file__), "cases", "edge_params.json"))
    with pytest.raises(ValueError):
        loop_model.measured(params, 12, 15)


# CORNERS OF THE JITTER ESTIMATE

def test_jitter_corners_follow_the_row(tmp_path, monkeypatch):
    from benches import model as model_bench
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "random_jitter"\nfigure = "model.rj_ps"\nmax = 4\ncorners = ["ss"]\n')
    monkeypatch.setattr(model_bench, "LIMITS", str(limits))
    assert model_bench.jitter_corners() == {"ss"}
    limits.write_text('[[spec]]\nname = "random_jitter"\nfigure = "model.rj_ps"\nmax = 4\n')
    assert model_bench.jitter_corners() == {"tt", "ss", "ff"}


def test_jitter_corners_need_exactly_one_row(tmp_path, monkeypatch):
    from benches import model as model_bench
    from benches import spice
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nfigure = "model.bw"\nmax = 4\n')
    monkeypatch.setattr(model_bench, "LIMITS", str(limits))
    with pytest.raises(spice.SimulationError):
        model_bench.jitter_corners()
