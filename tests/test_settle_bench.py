import numpy as np
import pytest

from benches import settle, spice

F0 = 4.0e9
STEP_AT = settle.STEP_AT
STOP = STEP_AT + settle.STEP_SETTLE + settle.RING_SPAN


def edges_of(phase, stop=STOP, resolution=0.05e-12):
    """Times where a phase in cycles crosses each whole number."""
    time = np.arange(0.0, stop, resolution)
    cycles = phase(time)
    index = np.flatnonzero(np.floor(cycles[1:]) > np.floor(cycles[:-1]))
    whole = np.floor(cycles[index + 1])
    fraction = (whole - cycles[index]) / (cycles[index + 1] - cycles[index])
    return time[index] + fraction * resolution


def lagged_step(before, after, tau):
    def phase(time):
        late = np.clip(time - STEP_AT, 0.0, None)
        return before * time + (after - before) * (late - tau * (1 - np.exp(-late / tau)))
    return phase


# RING FIT

def test_window_phase_reads_the_frequency():
    edges = edges_of(lambda t: F0 * t + 0.3)
    frequency, offset = settle.window_phase(edges, 1e-9, 4e-9)
    assert frequency == pytest.approx(F0, rel=1e-6)
    assert offset == pytest.approx(0.3 - 1.0, abs=1e-3)


def test_window_phase_refuses_a_drifting_ring():
    edges = edges_of(lambda t: F0 * t * (1 + 0.01 * t / STOP))
    with pytest.raises(spice.SimulationError):
        settle.window_phase(edges, 3e-9, 6e-9)


def test_window_phase_needs_edges():
    with pytest.raises(spice.SimulationError):
        settle.window_phase(np.array([1e-9, 1.25e-9]), 1e-9, 4e-9)


@pytest.mark.parametrize("before, after", [(4.00e9, 4.04e9), (4.04e9, 4.00e9)])
def test_step_lag_finds_a_first_order_lag(before, after):
    tau = 0.4e-9
    found_before, found_after, lag = settle.step_lag(edges_of(lagged_step(before, after, tau)), STEP_AT, STOP)
    assert found_before == pytest.approx(before, rel=1e-6)
    assert found_after == pytest.approx(after, rel=1e-5)
    assert lag == pytest.approx(tau, rel=0.03)


def test_step_lag_of_an_instant_step_is_zero():
    _, _, lag = settle.step_lag(edges_of(lagged_step(4.00e9, 4.04e9, 1e-15)), STEP_AT, STOP)
    assert abs(lag) < 5e-12


def test_step_lag_needs_a_step():
    with pytest.raises(spice.SimulationError):
        settle.step_lag(edges_of(lambda t: F0 * t), STEP_AT, STOP)


def test_curve_root_on_a_parabola():
    def curve(v):
        return 3.9e9 + 2.0e9 * (v - 0.30) + 4.0e9 * (v - 0.30) ** 2
    points = [(v, curve(v)) for v in (0.30, 0.34, 0.36)]
    root, gain = settle.curve_root(points)
    assert curve(root) == pytest.approx(settle.F_TARGET, rel=1e-9)
    assert gain == pytest.approx(2.0e9 + 8.0e9 * (root - 0.30), rel=1e-6)


def test_curve_root_of_two_points_is_the_line():
    root, gain = settle.curve_root([(0.30, 3.9e9), (0.35, 4.0e9 + 0.0)])
    assert root == pytest.approx(0.35)
    assert gain == pytest.approx(2.0e9)


def test_curve_root_refuses_a_falling_curve():
    with pytest.raises(spice.SimulationError):
        settle.curve_root([(0.30, 4.1e9), (0.35, 4.0e9), (0.40, 3.9e9)])


# DIVIDER DELAY

def test_causal_delay_walks_back_through_the_prescaler():
    period = 1 / F0
    clock = np.arange(80) * period
    half = clock[::2] + 15e-12
    fb = clock[::16][1:] + 15e-12 + 40e-12
    assert settle.causal_delay(clock, half, fb) == pytest.approx(55e-12)


def test_causal_delay_needs_a_steady_divider():
    period = 1 / F0
    clock = np.arange(64) * period
    fb = np.array([1.0, 4.0, 10.0, 14.0]) * 1e-9
    with pytest.raises(spice.SimulationError):
        settle.causal_delay(clock, clock[::2], fb)


def ring_fit_deck(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    corner = {"name": "ff", "vdd": 0.735, "temp": -40.0, "rscale": 0.8, "cscale": 0.8}
    return settle.ring_deck(corner, 7, 0.42, 0.42, 6e-9, "ring_fit0")


def test_ring_fit_starts_both_converter_latches_decided(tmp_path, monkeypatch):
    deck = ring_fit_deck(tmp_path, monkeypatch).splitlines()
    assert ".ic v(xconvi.cp)=0.735 v(xconvi.cn)=0 v(xconvq.cp)=0.735 v(xconvq.cn)=0" in deck
    assert ".options method=trap klu rshunt=1e9" in deck
    assert not any("uic" in line for line in deck if line.startswith("tran"))
