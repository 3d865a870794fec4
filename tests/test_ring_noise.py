import os

import numpy as np
import pytest

from benches import ring_noise, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELL = os.path.join(os.path.dirname(__file__), "..", "circuits", "delay_cell.sp")
PERIOD = 250e-12


# KICK SHIFTS

def crossings(count):
    return np.arange(count) * PERIOD / 2 + 10e-12


def test_shifts_read_each_kick():
    times = ring_noise.kick_times(PERIOD, 6)
    stop = times[-1] + 4.5 * PERIOD
    quiet = crossings(int(stop / (PERIOD / 2)) + 2)
    steps = np.array([0.3, -0.1, 0.05, 0.2, -0.25, 0.0]) * 1e-12
    kicked = quiet.copy()
    for time, step in zip(times, steps):
        kicked[quiet > time + 5e-12] += step
    assert ring_noise.shifts(quiet, kicked, times, PERIOD, stop) == pytest.approx(steps, abs=1e-18)


def test_shifts_refuse_a_run_with_missing_crossings():
    times = ring_noise.kick_times(PERIOD, 4)
    stop = times[-1] + 4.5 * PERIOD
    quiet = crossings(int(stop / (PERIOD / 2)) + 2)
    with pytest.raises(spice.SimulationError):
        ring_noise.shifts(quiet, quiet[:-8], times, PERIOD, stop)


def test_shifts_refuse_kicks_closer_than_the_settling():
    times = np.array([3e-9, 3.1e-9, 3.6e-9])
    quiet = crossings(40)
    with pytest.raises(spice.SimulationError):
        ring_noise.shifts(quiet, quiet, times, PERIOD, quiet[-1])


def test_kick_source_carries_its_charge():
    line = ring_noise.kick_source("ik", "s1p", np.array([1e-9, 2e-9]), np.array([0.1e-15, 0.0]))
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
    time, current = values[0::2], values[1::2]
    assert np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2) == pytest.approx(0.1e-15)
    assert time.size == 7


def test_phase_wraps_and_interpolates_across_the_cycle_end():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 2.0, 0.0])
    assert ring_noise.periodic_interpolation(phases, values, np.array([0.0, 1.0]))[0] == pytest.approx(0.5)
    assert ring_noise.cycle_mean(phases, np.ones(3), 2) == pytest.approx(1.0)


# HELD DECK

def test_cell_devices_and_their_held_nodes():
    ports, devices = ring_noise.cell_devices(CELL)
    assert devices["ninp"] == ("outn", "tail")
    assert devices["rlp"] == ("outp", "vdd")
    assert ring_noise.held_node("l3", devices, ports) == "tail"
    assert ring_noise.held_node("m3", devices, ports) == "tail"
    assert ring_noise.held_node("mfix", devices, ports) == "tail"
    assert ring_noise.held_node("vss", devices, ports) is None
    assert ring_noise.held_node("outp", devices, ports) == "outp"


def test_a_device_outside_the_groups_is_refused():
    with pytest.raises(spice.SimulationError):
        ring_noise.cell_devices(os.path.join(CASES, "delay_cell_extra_device.sp"))


# CHECK SOURCES

def test_noise_source_is_seeded_and_sized():
    first = ring_noise.noise_source("in", "s1p", 1e-22, 20e-9, np.random.default_rng(3))
    second = ring_noise.noise_source("in", "s1p", 1e-22, 20e-9, np.random.default_rng(3))
    assert first == second
    values = np.array(" ".join(row.lstrip("+ ") for row in first[1:-1]).split(), dtype=float)[1::2]
    assert np.var(values) == pytest.approx(1e-22 / (2 * ring_noise.CHECK_SAMPLE), rel=0.1)
