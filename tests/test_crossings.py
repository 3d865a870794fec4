import pytest

from benches import crossings


def test_command_sets_the_crossing_over_its_corner():
    arguments = crossings.command("fast_hot_low_supply", "pfd", 4)
    assert arguments[:4] == ["signoff", "sim", crossings.CONFIG, "pfd"]
    assert arguments[arguments.index("--corner") + 1] == "ff"
    assert "temp=125" in arguments and "vdd=0.665" in arguments


def test_table_puts_each_figure_under_its_crossing():
    runs = {"slow_cold": [("crossing", "pfd", "ss_temp_-40.0", "reset_pulse_ps", "91.2", "run")],
            "fast_hot_low_supply": [("crossing", "pfd", "ff_temp_125.0_vdd_0.665", "reset_pulse_ps", "86.0", "run")]}
    refused = {("slow_devices_fast_passives", "pfd")}
    row = next(line for line in crossings.table(runs, refused).splitlines() if "reset_pulse_ps" in line)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells == ["pfd", "reset_pulse_ps", "91.2", "86.0", "refused", "not run"]


def test_write_fails_without_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        crossings.write("run")
