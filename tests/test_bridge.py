"""The logic bridge on slow CLK edges.

The catching test of the planted fault signoff/faults/bridge_band.patch: benches/bridge.py at tt
clocks the top's bridges and adc_logic on 1 ns CLK edges with 2 ps steps and on instant edges.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_one_ns_clock_edges_advance_the_logic_once(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, "benches/bridge.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    assert figures.get("valid_rise_instant") == "7", done.stdout
    assert figures.get("code_slips") == "0", f"bridge: code slips on 1 ns CLK edges\n{done.stdout}"
    assert figures.get("valid_rise") == "7", f"bridge: VALID off its 7th rise on 1 ns CLK edges\n{done.stdout}"
