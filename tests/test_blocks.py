import os

import numpy as np
import pytest

from benches import blocks, spice
from benches.model import drift_pct
from model import edge

CASES = os.path.join(os.path.dirname(__file__), "cases")


# FILTER VALUES

def test_filter_values_are_read_and_scaled():
    values = blocks.filter_values(os.path.join(CASES, "loop_filter_good.sp"), 1.2, 0.8)
    assert values["r_ohm"] == pytest.approx(3.3e3 * 1.2)
    assert values["c1_f"] == pytest.approx(36e-12 * 0.8)
    assert values["c2_f"] == pytest.approx(3.6e-12 * 0.8)


@pytest.mark.parametrize("name", ["loop_filter_garbled.sp", "wrdata_good.txt", "no_such_file.sp"])
def test_filter_values_refuse_a_garbled_or_missing_netlist(name):
    with pytest.raises((spice.SimulationError, OSError)):
        blocks.filter_values(os.path.join(CASES, name), 1.0, 1.0)


# PFD

def pulse(time, rise, fall, vdd=0.7, edge=4e-12):
    return vdd * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def test_both_high_width_in_either_order():
    time = np.arange(0, 2e-9, 0.5e-12)
    early, late = pulse(time, 1.10e-9, 1.20e-9), pulse(time, 1.12e-9, 1.20e-9)
    assert blocks.both_high(time, early, late, 0.35, 1e-9) == pytest.approx(80e-12, abs=0.1e-12)
    assert blocks.both_high(time, late, early, 0.35, 1e-9) == pytest.approx(80e-12, abs=0.1e-12)
    shorter = pulse(time, 1.12e-9, 1.16e-9)
    assert blocks.both_high(time, early, shorter, 0.35, 1e-9) == pytest.approx(40e-12, abs=0.1e-12)


def test_both_high_fails_without_overlap_or_pulse():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(spice.SimulationError):
        blocks.both_high(time, pulse(time, 1.1e-9, 1.2e-9), pulse(time, 1.3e-9, 1.4e-9), 0.35, 1e-9)
    with pytest.raises(spice.SimulationError):
        blocks.both_high(time, pulse(time, 1.1e-9, 1.2e-9), np.zeros_like(time), 0.35, 1e-9)


# DIVIDER

def divider_waves(delay_buffer=5e-12, delay_half=10e-12, delay_fb=30e-12, ratio=16, hz=4e9):
    time = np.arange(0, 24 * ratio / hz / 8, 0.25e-12)
    period = 1 / hz
    clock = 0.7 * (np.mod(time, period) < period / 2)
    buffered = 0.7 * (np.mod(time - delay_buffer - period / 2, period) < period / 2)
    half = 0.7 * (np.mod(time - delay_buffer - delay_half - period / 2, 2 * period) < period)
    fb = 0.7 * (np.mod(time - delay_buffer - delay_half - delay_fb - period / 2, ratio * period) < ratio * period / 2)
    return time, clock, buffered, half, fb


def test_divider_delay_follows_the_chain():
    waves = divider_waves()
    assert blocks.causal_delay(*waves, 0.35, 16, 4e9) == pytest.approx(45e-12, abs=0.5e-12)
    waves = divider_waves(delay_fb=75e-12)
    assert blocks.causal_delay(*waves, 0.35, 16, 4e9) == pytest.approx(90e-12, abs=0.5e-12)


def test_divider_delay_fails_on_a_wrong_ratio():
    with pytest.raises(spice.SimulationError):
        blocks.causal_delay(*divider_waves(ratio=14), 0.35, 16, 4e9)


# HOLD

@pytest.mark.parametrize("start", [0.22, 0.48])
def test_hold_settling_from_either_side(start):
    time = np.linspace(-10e-9, 1.2e-6, 5001)
    tau = 100e-9
    vctrl = 0.35 + (start - 0.35) * np.exp(-np.clip(time, 0, None) / tau)
    settle, left = blocks.settling(time, vctrl, start, 0.35, 256e-9)
    assert settle == pytest.approx(tau, rel=0.01)
    assert left == pytest.approx(np.exp(-2.56), rel=0.01)


def test_hold_settling_fails_when_the_level_is_not_reached():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(spice.SimulationError):
        blocks.settling(time, 0.22 + 0.01 * time / 1e-6, 0.22, 0.35, 256e-9)


# RING

def ring_waves(f0=4.0e9, kvco=1.8e9, step=0.02, lag=0.4e-9, t_step=1.5e-9, stop=8e-9):
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - t_step, 0, None)
    delta = kvco * step
    phase = f0 * time + delta * (after - lag * (1 - np.exp(-after / lag)))
    vctrl = 0.34 + step * (time > t_step)
    return time, np.sin(2 * np.pi * phase), -np.sin(2 * np.pi * phase), vctrl


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_step_fit_finds_gain_and_lag(step):
    fit = blocks.step_fit(*ring_waves(step=step))
    assert fit["kvco_hz_per_v"] == pytest.approx(1.8e9, rel=0.01)
    assert fit["lag_s"] == pytest.approx(0.4e-9, rel=0.05)


def test_step_fit_tells_a_slow_lag_from_a_fast_one():
    fast = blocks.step_fit(*ring_waves(lag=0.2e-9))
    slow = blocks.step_fit(*ring_waves(lag=0.4e-9))
    assert slow["lag_s"] > 1.8 * fast["lag_s"]


def write_stage(path, f, cycles, start=0.0):
    time = np.arange(0, cycles / f, 1e-12)
    wave = 0.1 * np.sin(2 * np.pi * f * (time - start))
    np.savetxt(path, np.column_stack([time, wave, time, -wave]))


def test_ring_frequency_from_a_record(tmp_path):
    path = str(tmp_path / "ring.txt")
    write_stage(path, 3.2e9, 8)
    assert blocks.ring_frequency(path) == pytest.approx(3.2e9, rel=1e-4)


def test_ring_frequency_skips_an_extra_crossing_of_the_kick(tmp_path):
    # two glitches across zero before a ring whose first cycle runs 2% short
    time = np.linspace(0, 3e-9, 30001)
    period = 1 / 2.0e9
    start = 0.3e-9
    phase = np.where(time < start + period, (time - start) / (0.98 * period),
                     1 / 0.98 + (time - start - period) / period)
    glitch = ((time > 0.05e-9) & (time < 0.1e-9)) | ((time > 0.15e-9) & (time < 0.2e-9))
    wave = np.where(time < start, np.where(glitch, 0.01, -0.01),
                    0.1 * np.sin(2 * np.pi * phase))
    path = str(tmp_path / "ring.txt")
    np.savetxt(path, np.column_stack([time, wave, time, -wave]))
    assert blocks.ring_frequency(path) == pytest.approx(2.0e9, rel=1e-4)


def test_ring_frequency_fails_on_too_few_cycles(tmp_path):
    path = str(tmp_path / "ring.txt")
    write_stage(path, 3.2e9, 3)
    with pytest.raises(spice.SimulationError):
        blocks.ring_frequency(path)
    with pytest.raises(spice.SimulationError):
        blocks.ring_frequency(str(tmp_path / "missing.txt"))


# DRIFT AGAINST THE COMMITTED SET

def test_drift_picks_the_largest_change_in_either_order():
    base = edge.load(os.path.join(CASES, "edge_params.json"))
    import dataclasses
    wider = dataclasses.replace(base, reset_width_s=base.reset_width_s * 1.1)
    slower = dataclasses.replace(base, divider_delay_s=base.divider_delay_s * 1.25)
    assert drift_pct(wider, base) == pytest.approx(10.0)
    assert drift_pct(slower, base) == pytest.approx(25.0)
    both = dataclasses.replace(wider, divider_delay_s=slower.divider_delay_s)
    assert drift_pct(both, base) == pytest.approx(25.0)
    assert drift_pct(base, base) == 0.0
