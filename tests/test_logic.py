"""adc_logic against an ideal pipeline in Icarus (tests/logic/tb_alignment.sv).

This is the project's own alignment check of the RTL that the transistor benches run by
d_cosim; the logic's self-checking bench around the model and its reset test are listed in
signoff/pending until they are built.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_alignment_correction_and_test_mode_match_an_ideal_pipeline(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/adc_logic.sv"),
                    str(ROOT / "tests/logic/tb_alignment.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.search(r"checked (\d+), failures (\d+)", done.stdout)
    assert found, f"the bench printed no verdict:\n{done.stdout}\n{done.stderr}"
    checked, failures = map(int, found.groups())
    assert checked >= 100, done.stdout
    assert failures == 0, done.stdout
