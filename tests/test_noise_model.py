import numpy as np
import pytest

from model import loop as loop_model
from model import noise

F0 = 4e9
FC = 5e6                    # crossover of a first-order loop, G = fc / (j f)
WHITE_FM = 1e3              # rad^2 Hz, S_phi = a / f^2


def first_order(f):
    return FC / (1j * f)


def arctan_span(low=noise.F_LOW, high=noise.F_HIGH):
    return np.arctan(high / FC) - np.arctan(low / FC)


def test_white_fm_through_first_order_loop():
    # a / f^2 * f^2 / (f^2 + fc^2) integrates to a / fc * (atan(f2 / fc) - atan(f1 / fc))
    f = noise.grid()
    result = noise.shaped(f, first_order(f), 16, 80e-6, F0, {"ring": noise.ring(f, WHITE_FM, 0.0)})
    expected = np.sqrt(WHITE_FM / FC * arctan_span()) / (2 * np.pi * F0)
    assert result["rj_s"] == pytest.approx(expected, rel=2e-3)
    assert result["rj_s"] == pytest.approx(0.6935e-12, rel=2e-3)


def test_white_pump_current_through_first_order_loop():
    # |G / (1 + G)|^2 = fc^2 / (f^2 + fc^2), so S_i (2 pi N / Icp)^2 fc (atan(f2 / fc) - atan(f1 / fc))
    f = noise.grid()
    s_i, n, icp = 1e-22, 16, 80e-6
    result = noise.shaped(f, first_order(f), n, icp, F0, {}, np.full(f.size, s_i))
    variance = s_i * (2 * np.pi * n / icp) ** 2 * FC * arctan_span()
    assert result["rj_s"] == pytest.approx(np.sqrt(variance) / (2 * np.pi * F0), rel=2e-3)


def test_flicker_fm_below_the_loop():
    # b / f^3 * f^2 / (f^2 + fc^2) integrates to b / (2 fc^2) * ln((f2^2 / (f2^2 + fc^2)) (f1^2 + fc^2) / f1^2)
    f = noise.grid()
    b = 1e9
    result = noise.shaped(f, first_order(f), 16, 80e-6, F0, {"ring": noise.ring(f, 0.0, b)})
    low, high = noise.F_LOW, noise.F_HIGH
    variance = b / (2 * FC ** 2) * np.log(high ** 2 / (high ** 2 + FC ** 2) * (low ** 2 + FC ** 2) / low ** 2)
    assert result["rj_s"] == pytest.approx(np.sqrt(variance) / (2 * np.pi * F0), rel=2e-3)


def test_shares_follow_the_sources_in_either_order():
    f = noise.grid()
    gain = first_order(f)
    small, large = noise.ring(f, WHITE_FM, 0.0), noise.ring(f, 3 * WHITE_FM, 0.0)
    for free in ({"a": small, "b": large}, {"b": large, "a": small}):
        shares = noise.shaped(f, gain, 16, 80e-6, F0, free)["share_pct"]
        assert shares["a"] == pytest.approx(25.0, rel=1e-6)
        assert shares["b"] == pytest.approx(75.0, rel=1e-6)


def test_node_gain_squares_into_phase():
    f = noise.grid()
    # 1 nV^2/Hz at 10 GHz/V is 100 Hz^2/Hz of frequency noise, S_phi = 100 / f^2
    assert noise.node(f, 10e9, np.full(f.size, 1e-18)) == pytest.approx(100 / f ** 2, rel=1e-9)


def test_filter_resistor_at_low_offsets():
    # below the zero the divider is C1 / (C1 + C2), so S_v = 4kTR (C1 / (C1 + C2))^2
    loop = loop_model.design(16)
    f = np.array([1e3])
    kelvin = 25 + noise.KELVIN
    expected = 4 * noise.BOLTZMANN * kelvin * loop.r * (loop.c1 / (loop.c1 + loop.c2)) ** 2 * (loop.kvco / f) ** 2
    assert noise.filter_resistor(loop, f, 25.0) == pytest.approx(expected, rel=1e-3)


def test_loop_suppresses_the_oscillator_inside_its_bandwidth():
    loop = loop_model.design(16)
    f = noise.grid()
    result = noise.estimate(loop, f, F0, {"ring": noise.ring(f, WHITE_FM, 0.0)})
    curve = result["curves"]["ring"]
    assert curve["closed"][0] < 1e-3 * curve["open"][0]
    assert curve["closed"][-1] == pytest.approx(curve["open"][-1], rel=0.05)


def test_interpolation_keeps_a_power_law():
    f = noise.grid()
    frequency = np.logspace(4, 8, 41)
    assert noise.on_grid(f, frequency, 1e-12 / frequency) == pytest.approx(1e-12 / f, rel=1e-9)


@pytest.mark.parametrize("density", [
    np.full(41, -1e-18),
    np.full(41, np.nan),
    np.full(40, 1e-18),
    np.zeros(41),
])
def test_garbled_density_fails(density):
    with pytest.raises(ValueError):
        noise.on_grid(noise.grid(), np.logspace(4, 8, 41), density)


def test_density_short_of_the_grid_fails():
    with pytest.raises(ValueError):
        noise.on_grid(noise.grid(), np.logspace(5, 8, 31), np.ones(31))


def test_unsorted_frequency_fails():
    with pytest.raises(ValueError):
        noise.on_grid(noise.grid(), np.logspace(8, 4, 41), np.ones(41))


def test_grid_short_of_the_range_fails():
    f = np.logspace(5, 8, 301)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(f.size))


def test_no_source_fails():
    f = noise.grid()
    with pytest.raises(ValueError):
        noise.shaped(f, first_order(f), 16, 80e-6, F0, {})
