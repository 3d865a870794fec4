import shutil
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"


def work_folder(tmp_path, report="flow_report_good.json", steps=("flow_step_synthesis.log",),
                results=("6_final.odb", "6_final.gds")):
    logs, outputs = run.folders(tmp_path)
    logs.mkdir(parents=True)
    outputs.mkdir(parents=True)
    if report is not None:
        shutil.copy(CASES / report, logs / "6_report.json")
    shutil.copy(CASES / "flow_route_good.json", logs / "5_2_route.json")
    for number, step in enumerate(steps):
        shutil.copy(CASES / step, logs / f"{number + 1}_{step}")
    shutil.copy(CASES / "flow_step_report.log", logs / "6_report.log")
    for name in results:
        (outputs / name).write_bytes(b"")
    return tmp_path


def test_figures_of_a_finished_run(tmp_path):
    figures = run.results(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(1.76769)
    assert figures["hold_slack_ns"] == pytest.approx(0.0205161)
    assert figures["route_violations"] == 3
    assert figures["area_um2"] == pytest.approx(171.636)
    assert figures["cells"] == 1474
    assert figures["flow_cpu_s"] == pytest.approx(2.00 + 0.14 + 4.50 + 0.25)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing report"):
        run.results(work_folder(tmp_path, report=None))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(run.FlowError, match="hold__ws"):
        run.results(work_folder(tmp_path, report="flow_report_no_hold.json"))


def test_truncated_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="unreadable"):
        run.results(work_folder(tmp_path, report="flow_report_truncated.json"))


def test_crashed_step_fails(tmp_path):
    steps = ("flow_step_synthesis.log", "flow_step_crashed.log")
    with pytest.raises(run.FlowError, match="flow_step_crashed"):
        run.results(work_folder(tmp_path, steps=steps))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(run.FlowError, match="6_final.gds"):
        run.results(work_folder(tmp_path, results=("6_final.odb",)))
