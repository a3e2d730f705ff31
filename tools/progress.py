"""Progress of the ngspice runs under a folder, while a command runs.

Usage: python3 tools/progress.py FOLDER -- COMMAND ...
The logic's d_cosim wrapper prints 'progress: conversion N, t = X us' every ten conversions
(rtl/adc_logic_cosim.sv). Every ngspice log under FOLDER is read every 10 s, and its last such
line printed, with the run's name, when it changed.
"""

import re
import subprocess
import sys
import time
from pathlib import Path


def progress_lines(folder):
    """{log: its last progress line} for every log under folder that has one."""
    lines = {}
    for log in Path(folder).glob("**/*.log"):
        tail = log.read_bytes()[-20000:].decode(errors="replace")
        found = re.findall(r"progress: conversion \d+, t = [0-9.]+ us", tail)
        if found:
            lines[log] = found[-1]
    return lines


def main():
    folder, _, command = sys.argv[1], sys.argv[2], sys.argv[3:]
    process = subprocess.Popen(command)
    shown = {}
    while process.poll() is None:
        time.sleep(10)
        for log, line in sorted(progress_lines(folder).items()):
            if shown.get(log) != line:
                print(f"{log.stem}: {line}", flush=True)
                shown[log] = line
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
