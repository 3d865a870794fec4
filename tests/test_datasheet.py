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


def test_settings_of_a_run_folder():
    assert datasheet.settings("ff", "ff") == {}
    assert datasheet.settings("ff_cscale_1.2_rscale_1.2_temp_-40.0_vdd_0.665", "ff") == {
        "cscale": 1.2, "rscale": 1.2, "temp": -40.0, "vdd": 0.665}
    assert datasheet.settings("ss_rscale_0.8", "ff") is None
    with pytest.raises(ValueError):
        datasheet.settings("ff_rscale", "ff")


AT_ROW = {"name": "band_high_slow_passives", "min": 4.2, "corners": ["ff"],
          "at": {"rscale": 1.2, "temp": [-40, 125]}}


def test_a_row_with_settings_takes_the_worst_combination_in_either_order():
    for first, second in ((4.31, 4.25), (4.25, 4.31)):
        table = {("osc", "ff", "f_high_ghz"): 6.2,
                 ("osc", "ff_rscale_1.2_temp_-40", "f_high_ghz"): first,
                 ("osc", "ff_rscale_1.2_temp_125.0", "f_high_ghz"): second,
                 ("osc", "ff_rscale_0.8_temp_125", "f_high_ghz"): 3.0}
        assert datasheet.row_value(AT_ROW, table, "osc", "ff", "f_high_ghz") == 4.25
    at_max = dict(AT_ROW, at={"rscale": 1.2, "temp": [-40, 125]}, max=2.85)
    del at_max["min"]
    table = {("osc", "ff_rscale_1.2_temp_-40", "f_low_ghz"): 1.02,
             ("osc", "ff_rscale_1.2_temp_125", "f_low_ghz"): 1.34}
    assert datasheet.row_value(at_max, table, "osc", "ff", "f_low_ghz") == 1.34


def test_a_row_with_settings_needs_every_combination():
    table = {("osc", "ff", "f_high_ghz"): 6.2,
             ("osc", "ff_rscale_1.2_temp_-40", "f_high_ghz"): 4.3}
    assert datasheet.row_value(AT_ROW, table, "osc", "ff", "f_high_ghz") is None
    assert datasheet.row_value({"min": 4.2}, table, "osc", "ff", "f_high_ghz") == 6.2
