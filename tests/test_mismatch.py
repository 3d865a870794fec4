import re

import numpy as np
import pytest

from benches import mismatch, spice

CASES = "tests/cases"


def deck():
    with open(f"{CASES}/mismatch_deck.sp") as handle:
        return handle.read()


def offsets(text):
    return {line.split()[0] + "@" + line.split()[5]: line for line in text.splitlines()
            if "delvtrand" in line}


def test_every_instance_gets_its_own_copy():
    text, table = mismatch.expand(deck(), seed=3)
    paths = sorted(row[0] for row in table)
    assert paths == ["xone.npd", "xone.npu", "xpair.xa.npd", "xpair.xa.npu",
                     "xpair.xb.npd", "xpair.xb.npu", "xpair.xw.nbig"]
    subckts = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(subckts) == len(set(subckts)) == 5
    assert "nload out2 out2 0 0 nmos_lvt l=20n nfin=1\n" in text    # the bench's own device


def test_offset_is_sigma_over_root_fins():
    _, table = mismatch.expand(deck(), seed=3)
    rows = {row[0]: row for row in table}
    _, nfin, value, offset = rows["xpair.xa.npu"]
    assert nfin == "4"
    assert offset == pytest.approx(0.015 * value / 2.0)
    _, nfin, value, offset = rows["xpair.xa.npd"]
    assert offset == pytest.approx(0.015 * value)
    assert rows["xpair.xw.nbig"][1] == "nout" and rows["xpair.xw.nbig"][3] is None


def test_offset_written_on_the_device():
    text, table = mismatch.expand(deck(), seed=3)
    rows = {row[0]: row for row in table}
    line = next(line for line in text.splitlines() if line.startswith("Npu") and "xone" not in line
                and "delvtrand" in line)
    assert "$ pull-up" in line
    written = [float(m) for m in re.findall(r"delvtrand=([-0-9.e+]+)\s", text + " ")]
    assert any(value == pytest.approx(rows["xone.npu"][3], rel=1e-5) for value in written)
    assert f"delvtrand={{{0.015 * rows['xpair.xw.nbig'][2]:.6e}/sqrt(nout)}}" in text


def test_seeds_fixed_and_distinct():
    first = mismatch.expand(deck(), seed=3)[1]
    again = mismatch.expand(deck(), seed=3)[1]
    other = mismatch.expand(deck(), seed=4)[1]
    assert first == again
    assert [row[2] for row in first] != [row[2] for row in other]


def test_draws_are_unit_normal():
    values = np.array([mismatch.draw(seed, f"x{index}.n") for seed in range(20) for index in range(200)])
    assert abs(values.mean()) < 0.05
    assert values.std() == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("broken, message", [
    ("xone in out3 vdd 0 nosuch", "unknown subcircuit"),
    ('.include "tests/cases/no_such_file.sp"', "missing"),
])
def test_garbled_deck_fails(broken, message):
    text = deck().replace("xone in out3 vdd 0 inv", broken)
    with pytest.raises(spice.SimulationError, match=message):
        mismatch.expand(text, seed=1)


def test_unterminated_subcircuit_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt inv in out vdd vss\nNpu out in vdd vdd pmos_lvt l=20n nfin=4\n")
    text = f'title\n.include "{cells}"\nxone a b vdd 0 inv\n.end\n'
    with pytest.raises(spice.SimulationError, match="no .ends"):
        mismatch.expand(text, seed=1)


def test_existing_offset_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt inv in out vdd vss\nNpu out in vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0.01\n.ends\n")
    text = f'title\n.include "{cells}"\nxone a b vdd 0 inv\n.end\n'
    with pytest.raises(spice.SimulationError, match="already has"):
        mismatch.expand(text, seed=1)
