import json
import os

import pytest

from model import params

CASE = os.path.join(os.path.dirname(__file__), "cases", "edge_params.json")


def test_compact_text_reads_back_the_same():
    with open(CASE) as handle:
        data = json.load(handle)
    text = params.compact(data)
    assert json.loads(text) == data
    assert len(text.splitlines()) < 60


def test_a_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError):
        params.build("tt", from_run=True)


def test_a_failed_bench_run_is_not_taken(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / params.RUN_FOLDER.format(corner="tt")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("bw_min_mhz = 9.0\nmodel bench failed: pfd: no pulse\nspice_cpu_s = 10.0\n")
    with open(CASE) as handle:
        (folder / params.FRESH).write_text(handle.read().replace('"synthetic"', '"tt"'))
    with pytest.raises(RuntimeError):
        params.build("tt", from_run=True)
