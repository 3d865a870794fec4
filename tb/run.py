import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"missing tool: {name}")
    return path


# RESET TEST IN ICARUS
def reset_test(work):
    binary = work / "reset.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", "lq_reset_tb",
                    *map(str, SOURCES), str(ROOT / "tb" / "lq_reset_tb.sv")], check=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith("unknown_outputs"):
            print(f"reset test: {line}")
    if result.returncode != 0:
        raise BenchError(f"reset test exited with {result.returncode}: {result.stderr}")
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1 or "$finish called" not in result.stdout:
        raise BenchError("reset test did not finish with one unknown_outputs line")
    return int(found[0])


# COCOTB BENCH AROUND THE MODEL
def cocotb_bench(work, selection=None):
    from cocotb_tools.runner import get_runner

    tool("iverilog")
    runner = get_runner("icarus")
    results = work / "results.xml"
    try:
        runner.build(sources=SOURCES, hdl_toplevel="lq_ctrl", build_dir=work / "sim_build",
                     timescale=("1ps", "1ps"), always=True)
        runner.test(test_module="tb.lq_bench", hdl_toplevel="lq_ctrl", build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(results), test_filter=selection,
                    extra_env={"COCOTB_RANDOM_SEED": "1"})
    except SystemExit as stop:
        raise BenchError(f"simulator exited with {stop.code}") from None

    if not results.is_file():
        raise BenchError("cocotb wrote no results")
    # A failed check is a result; any other exception, error or skip is a broken bench.
    cases = failures = 0
    for case in ElementTree.parse(results).iter("testcase"):
        cases += 1
        name = case.get("name")
        for tag in ("error", "skipped"):
            if case.find(tag) is not None:
                raise BenchError(f"case {name}: {tag}")
        failure = case.find("failure")
        if failure is not None and failure.get("type") != "CheckFailure":
            raise BenchError(f"case {name} crashed: {failure.get('type')}: {failure.get('message')}")
        failures += failure is not None
        detail = f"FAILED: {failure.get('message')}" if failure is not None else "passed"
        print(f"case {name}: {detail}")
    if cases == 0:
        raise BenchError("cocotb ran no cases")
    return cases, failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT))
    try:
        unknown = reset_test(work)
        cases, failures = cocotb_bench(work, sys.argv[1] if len(sys.argv) > 1 else None)
    except (BenchError, subprocess.CalledProcessError, OSError, ElementTree.ParseError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
