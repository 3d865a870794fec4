import os

import numpy as np
import pytest

from benches import noise, plots, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")


# PUMP SPECTRUM SPLIT

def test_white_and_flicker_of_a_known_spectrum():
    frequency = np.logspace(4, 8, 41)
    white, flicker = noise.white_and_flicker(frequency, 2e-22 + 3e-17 / frequency)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


# GAINS FROM THE STEPPED RUN

def ring_waves(gains, f0=4e9, sample=1e-12):
    """A differential stage-1 wave whose frequency moves by gain times each step."""
    times = noise.step_times()
    stop = times[-1] + noise.GAIN_SETTLE + noise.GAIN_FIT
    t = np.arange(0, stop, sample)
    frequency = np.full(t.size, f0)
    for (node, size), at in zip(noise.STEPS, times):
        frequency += gains[node] * size * (np.where(t >= at, 0.5, -0.5))
    phase = np.cumsum(frequency) * sample
    return t, np.sin(2 * np.pi * phase), -np.sin(2 * np.pi * phase)


def test_step_gains_of_known_steps():
    gains = {"nbias": 36e9, "vswing": 11e9, "vfine": 4.7e9, "vbp": -18e9}
    found = noise.step_gains(*ring_waves(gains))
    for node, gain in gains.items():
        assert found[node] == pytest.approx(gain, rel=0.02)


def test_step_gains_keep_each_node_apart():
    gains = {"nbias": 0.0, "vswing": 20e9, "vfine": 0.0, "vbp": 0.0}
    found = noise.step_gains(*ring_waves(gains))
    assert found["vswing"] == pytest.approx(20e9, rel=0.02)
    assert abs(found["nbias"]) < 0.5e9 and abs(found["vbp"]) < 0.5e9


def test_run_that_stops_early_fails():
    t, p, n = ring_waves({"nbias": 1e9, "vswing": 1e9, "vfine": 1e9, "vbp": 1e9})
    short = t < noise.step_times()[1]
    with pytest.raises(spice.SimulationError):
        noise.step_gains(t[short], p[short], n[short])


# PROBED RING

def test_probed_ring_brings_out_vbp_and_vfine(tmp_path):
    with open(noise.probed_ring(str(tmp_path))) as handle:
        text = handle.read()
    assert ".subckt ring_probed" in text and text.rstrip().endswith(".ends ring_probed")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[-4:] == ["vbp_drive", "vbp", "vfine_drive", "vfine"]
    assert any(line.startswith("Xrep vbp_drive ") for line in text.splitlines())
    assert any(line.startswith("Xtune vctrl v_mid nbias vfine_drive ") for line in text.splitlines())


# DEVICE SPECTRA

def write_raw(path, names, columns):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.column_stack(columns).astype("<f8").tobytes())


def test_device_spectra_add_up(tmp_path):
    frequency = np.logspace(4, 8, 5)
    first, second = np.full(5, 3e-9), np.full(5, 4e-9)
    names = ["frequency", "onoise_spectrum", "onoise_n.xrep.nap", "onoise_n.xrep.nap_1overf",
             "onoise_r.xbias.rfn", "onoise_r.xbias.rfn_1overf", "onoise_r.xbias.rfn_thermal"]
    path = str(tmp_path / "noise.raw")
    write_raw(path, names, [frequency, np.full(5, 5e-9), first, first, second, 0 * second, second])
    f, total, shares = noise.device_spectra(path)
    assert total == pytest.approx(np.full(5, 25e-18))
    assert set(shares) == {"n.xrep.nap", "r.xbias.rfn"}
    assert noise.by_block(shares)["replica"] == pytest.approx(np.full(5, 9e-18))
    assert noise.loudest(f, shares)[0][0] == "r.xbias.rfn"


def test_device_spectra_that_miss_a_device_fail(tmp_path):
    frequency = np.logspace(4, 8, 5)
    names = ["frequency", "onoise_spectrum", "onoise_n.xrep.nap", "onoise_n.xrep.nap_1overf"]
    path = str(tmp_path / "noise.raw")
    write_raw(path, names, [frequency, np.full(5, 5e-9), np.full(5, 3e-9), np.full(5, 3e-9)])
    with pytest.raises(spice.SimulationError):
        noise.device_spectra(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.device_spectra(str(tmp_path / "none.raw"))


# PLOT INPUT

def test_plot_reads_a_good_record():
    record = plots.noise_record(os.path.join(CASES, "phase_noise_good.json"))
    assert set(record["curves"]) == {"ring", "pump"}


@pytest.mark.parametrize("case", ["phase_noise_no_closed", "phase_noise_negative", "phase_noise_short"])
def test_plot_refuses_a_garbled_record(case):
    with pytest.raises((KeyError, ValueError)):
        plots.noise_record(os.path.join(CASES, f"{case}.json"))
