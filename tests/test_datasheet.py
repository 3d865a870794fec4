import pytest

from benches import datasheet


def test_worst_margin_in_either_order():
    spec = {"max": 2.85, "unit": "GHz"}
    assert datasheet.worst_margin(spec, [1.76, 1.85, 1.65]) == "1 GHz"
    assert datasheet.worst_margin(spec, [1.85, 1.65, 1.76]) == "1 GHz"
    spec = {"min": 4.2, "unit": "GHz"}
    assert datasheet.worst_margin(spec, [5.6, 5.18, None]) == "0.98 GHz"
    assert datasheet.worst_margin(spec, [5.18, 5.6, None]) == "0.98 GHz"


def test_a_missed_row_says_so():
    assert datasheet.worst_margin({"max": 4, "unit": "ps"}, [9.59, 11.79, 8.2]) == "missed by 7.79 ps"
    assert datasheet.worst_margin({"stretch": True}, [1.0]) == ""


def test_collect_needs_label_and_folder(tmp_path):
    with pytest.raises(ValueError):
        datasheet.collect([str(tmp_path)])
    with pytest.raises(FileNotFoundError):
        datasheet.collect([f"run={tmp_path}"])


def test_a_row_without_figures_says_not_run():
    table = datasheet.characteristics({("osc", "tt", "f_low_ghz"): 1.76})
    band_low = next(line for line in table.splitlines() if line.startswith("| band_low |"))
    assert "| 1.76 | not run | not run | 1.09 GHz at the corners run |" in band_low
    band_high = next(line for line in table.splitlines() if line.startswith("| band_high |"))
    assert band_high.count("not run") == 4


def test_write_fills_the_section(tmp_path, monkeypatch):
    rows = [("0p30", "osc", "tt", "f_low_ghz", "1.76", "ci")]
    figures = tmp_path / "figures.csv"
    figures.write_text("load,bench,corner,figure,value,run\n" + "\n".join(",".join(row) for row in rows) + "\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    monkeypatch.setattr(datasheet, "characteristics", lambda table: f"rows {sorted(table)}")
    datasheet.write(str(figures), str(sheet))
    text = sheet.read_text()
    assert "rows [('osc', 'tt', 'f_low_ghz')]" in text and "| osc | tt | ci |" in text
    assert "old" not in text and text.startswith("head") and text.endswith("tail\n")


def test_write_needs_the_section(tmp_path):
    figures = tmp_path / "figures.csv"
    figures.write_text("load,bench,corner,figure,value,run\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    with pytest.raises(ValueError):
        datasheet.write(str(figures), str(sheet))


def test_collect_keeps_only_the_benches_named(tmp_path):
    for bench in ("osc", "loop"):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("f_low_ghz = 1.76\n")
    rows = datasheet.collect([f"run={tmp_path}=osc"])
    assert [row[1] for row in rows] == ["osc"]
