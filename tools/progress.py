"""Runs a command and, while it runs, prints how far the transient in its newest ngspice log has got.

Usage: python3 tools/progress.py FOLDER -- COMMAND ...
The logic's d_cosim wrapper prints 'progress: conversion N, t = X us' every ten conversions
(rtl/adc_logic_cosim.sv); the newest run.log under FOLDER is read every 10 s and its last such
line printed when it changed.
"""

import re
import subprocess
import sys
import time
from pathlib import Path


def newest_time(folder):
    logs = sorted(Path(folder).glob("**/run.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        return None
    tail = logs[-1].read_bytes()[-20000:].decode(errors="replace")
    found = re.findall(r"progress: conversion \d+, t = [0-9.]+ us", tail)
    return found[-1] if found else None


def main():
    folder, _, command = sys.argv[1], sys.argv[2], sys.argv[3:]
    process = subprocess.Popen(command)
    last = None
    while process.poll() is None:
        time.sleep(10)
        now = newest_time(folder)
        if now is not None and now != last:
            print(now, flush=True)
            last = now
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
