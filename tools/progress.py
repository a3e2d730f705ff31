"""Runs a command and, while it runs, prints how far the transient in its newest ngspice log has got.

Usage: python3 tools/progress.py FOLDER -- COMMAND ...
ngspice prints 'Reference value : t' as a transient advances; the newest run.log under FOLDER is
read every 10 s and a line 'progress: t = X us' printed when it moved.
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
    tail = logs[-1].read_bytes()[-4000:].decode(errors="replace")
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", tail)
    return float(found[-1]) if found else None


def main():
    folder, _, command = sys.argv[1], sys.argv[2], sys.argv[3:]
    process = subprocess.Popen(command)
    last = None
    while process.poll() is None:
        time.sleep(10)
        now = newest_time(folder)
        if now is not None and now != last:
            print(f"progress: t = {now * 1e6:.2f} us", flush=True)
            last = now
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
