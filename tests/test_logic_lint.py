import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_lints_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on the PATH"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL under rtl/"

    result = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "lq_ctrl", *sources],
                            capture_output=True, text=True, cwd=ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output
