import os

import pytest

from benches import wire_load_report as report


def bench_log(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


# COLLECT

def test_collect_reads_every_figure_line(tmp_path):
    bench_log(tmp_path, "osc", "ss", "f_low_ghz = 1.85\nsome words\nspice_cpu_s = 168.2\n")
    rows = report.collect("0p30", "run", str(tmp_path))
    assert ("0p30", "osc", "ss", "f_low_ghz", "1.85", "run") in rows
    assert len(rows) == 2


def test_collect_fails_on_a_folder_without_logs(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.collect("0p30", "run", str(tmp_path))


def test_later_run_replaces_a_bench_at_a_corner():
    rows = [("0p30", "osc", "tt", "f_low_ghz", "1.7", "first"),
            ("0p30", "osc", "ss", "f_low_ghz", "1.8", "first"),
            ("0p30", "osc", "tt", "f_low_ghz", "1.75", "second")]
    kept = report.merge(rows)
    assert ("0p30", "osc", "tt", "f_low_ghz", "1.75", "second") in kept
    assert ("0p30", "osc", "ss", "f_low_ghz", "1.8", "first") in kept
    assert len(kept) == 2


# MARGINS

def test_margin_is_distance_inside_the_limit():
    assert report.margin({"max": 2.85}, 1.85) == pytest.approx(1.0)
    assert report.margin({"min": 4.2}, 5.2) == pytest.approx(1.0)
    assert report.margin({"max": 2}, 3) == pytest.approx(-1.0)


def test_write_needs_the_generated_section(tmp_path):
    figures = tmp_path / "figures.csv"
    report.write_figures([("0p30", "osc", "tt", "f_low_ghz", "1.7", "run")], str(figures))
    document = tmp_path / "report.md"
    document.write_text("no markers here\n")
    with pytest.raises(ValueError):
        report.write_report(str(figures), str(document))


def test_write_fills_the_generated_section(tmp_path, monkeypatch):
    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    figures = tmp_path / "figures.csv"
    report.write_figures([("0p15", "osc", "ss", "f_low_ghz", "1.88", "one"),
                          ("0p30", "osc", "ss", "f_low_ghz", "1.85", "two")], str(figures))
    document = tmp_path / "report.md"
    document.write_text(f"text\n{report.BEGIN}\nstale table\n{report.END}\nmore\n")
    report.write_report(str(figures), str(document))
    text = document.read_text()
    assert "stale table" not in text and text.endswith(f"{report.END}\nmore\n")
    assert "| band_low | at most 2.85 GHz | ss | 1.88 | 1.85 | 0.97 | 1 | +0.03 |" in text
