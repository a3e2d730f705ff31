"""Digit-dependent charge onto the stage 1 summing nodes (layout/coupling.py)."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/coupling_stage1.spice"
sys.path.insert(0, str(ROOT / "layout"))

from coupling import MissingNet, charges  # noqa: E402


def test_charge_sums_each_coupling_times_its_digit_step():
    # C(xp) - C(xn) in aF: DH 20 - 5 = 15, chp 4 + 3 = 7, xcl_p -10, xfbp_g 2, fa 6 - 6 = 0.
    # At 1.8 V the boosted gate is 0.9 + 0.9 * 1.8 = 2.52 V.
    # d = -1 to 0: xcl_p rises 1.8 V, xfbp_g rises 2.52 V, so -10 * 1.8 + 2 * 2.52 = -12.96 aC.
    # d = 0 to +1: DH and chp rise 1.8 V, xfbp_g falls 2.52 V, so 15 * 1.8 + 7 * 1.8 - 2 * 2.52 = 34.56 aC.
    result = charges(str(CASE), 1.8)
    assert result["m1_0"][0] == pytest.approx(-12.96, abs=0.01)
    assert result["0_p1"][0] == pytest.approx(34.56, abs=0.01)


def test_a_renamed_digit_net_fails_the_script(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(re.sub(r"\bDH\b", "DHX", CASE.read_text()))
    with pytest.raises(MissingNet, match=r"\bDH\b"):
        charges(str(netlist), 1.8)

    done = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(netlist)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "Error" in done.stdout and "charge_ac" not in done.stdout
