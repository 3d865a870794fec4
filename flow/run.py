import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "lq_ctrl"
PS_PER_NS = 1000.0   # ASAP7 Liberty and the SDC are in ps

CPU_LINE = re.compile(r"^Elapsed time: \S+ CPU time: user ([0-9.]+) sys ([0-9.]+) ", re.MULTILINE)


class FlowError(Exception):
    pass


def folders(work):
    tail = Path("asap7") / DESIGN / "base"
    return work / "logs" / tail, work / "results" / tail


# READ THE FLOW'S OWN REPORTS
def read_metrics(path, keys):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path.name}: no number under {key}")
        values[key] = value
    return values


def read_cpu(log_dir):
    logs = sorted(log_dir.glob("*.log"))
    if not any(log.name.startswith("6_report") for log in logs):
        raise FlowError(f"the flow wrote no final report log in {log_dir}")
    total = 0.0
    for log in logs:
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise FlowError(f"step {log.stem} has {len(found)} CPU lines, expected 1")
        user, system = found[0]
        total += float(user) + float(system)
    return total


def results(work):
    log_dir, result_dir = folders(work)
    for name in ("6_final.odb", "6_final.gds"):
        if not (result_dir / name).is_file():
            raise FlowError(f"missing result: {result_dir / name}")

    final = read_metrics(log_dir / "6_report.json", [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell",
        "finish__design__core__area"])
    route = read_metrics(log_dir / "5_2_route.json", ["detailedroute__route__drc_errors"])

    return {
        "setup_slack_ns": final["finish__timing__setup__ws"] / PS_PER_NS,
        "hold_slack_ns": final["finish__timing__hold__ws"] / PS_PER_NS,
        "route_violations": int(route["detailedroute__route__drc_errors"]),
        "area_um2": final["finish__design__instance__area__stdcell"],
        "core_area_um2": final["finish__design__core__area"],
        "cells": int(final["finish__design__instance__count__stdcell"]),
        "flow_cpu_s": read_cpu(log_dir),
    }


# RUN THE STOCK FLOW
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")

    # The flow's make would keep stale steps, so every run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"LQ_ROOT={ROOT}", "finish"]
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with status {status}:\n" + "\n".join(tail))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    work = run_dir / "flow"
    try:
        run_flow(work)
        figures = results(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
