"""One pool of ngspice runs for the machine"""

import fcntl
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

# Every ngspice run of every configuration queues here: at most one a core, the longest first, and
# each started only when the memory it will take is free. The folder is machine-wide, so runs
# of a planted fault (in a copy of the project) share it too.
FOLDER = Path(os.environ.get("MEGARON_POOL", "/tmp/megaron-pool"))
RUN_GB = 2.4           # memory of a whole-ADC run at its largest (1.95 GB, with margin)
POLL_SECONDS = 1

# Expected minutes of ngspice a run, by bench and corner, from the CI run that the README cites.
# They only order the queue; a bench that is missing here counts as one minute.
MINUTES = {
    "loops": {"tt": 13.0, "ss_cold": 13.0, "ff_hot": 13.0},
    "settle": {"ss_cold": 12.3},
    "residue": {"tt": 5.6, "ss_cold": 5.2, "ff_hot": 4.8},
    "ota_gain": {"tt": 1.8, "ss_cold": 0.22, "ff_hot": 1.5},
    "threshold": {"tt": 5.0, "ss_cold": 5.9, "ff_hot": 4.6},
    "comparator": {"tt": 5.0, "ss_cold": 5.5, "ff_hot": 5.0},
    "history": {"tt": 2.5, "ss_cold": 2.5, "ff_hot": 2.5},
    "noise": {"tt": 3.3, "ss_cold": 3.1, "ff_hot": 3.3},
    "startup": {"tt": 6.0, "ss_cold": 7.0, "ff_hot": 5.4},
    "clkgen": {"tt": 0.12, "ss_cold": 0.11, "ff_hot": 0.12},
    "mismatch": {"tt": 0.25, "ss_cold": 0.25, "ff_hot": 0.25},
}
GIGABYTES = {"loops": 1.8, "settle": 1.6}
DECK_GB = 0.5


def cores():
    return len(os.sched_getaffinity(0))


def slot_count():
    """One slot a core, and no more than fit in the machine's memory at RUN_GB each, unless
    MEGARON_POOL_SLOTS sets fewer."""
    memory = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2 ** 30
    count = max(1, min(cores(), int(memory / RUN_GB)))
    return min(count, int(os.environ.get("MEGARON_POOL_SLOTS", count)))


def available_gb():
    for line in Path("/proc/meminfo").read_text().split("\n"):
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 2 ** 20
    raise RuntimeError("/proc/meminfo has no MemAvailable line")


def resident_gb(pid):
    """Resident memory of a process in GB, or None once it has ended."""
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    found = re.search(r"^VmRSS:\s+(\d+)", status, re.M)
    return int(found[1]) / 2 ** 20 if found else 0.0


def alive(pid):
    try:
        os.kill(pid, 0)
        return True
    except ProcessLookupError:
        return False
    except PermissionError:
        return True


def estimate(deck_path):
    """(name, minutes, gigabytes) of a deck that signoff runs, from its folder
    .../spec/BENCH/POINT/run.sp, where POINT starts with the corner's name."""
    path = Path(deck_path).resolve()
    bench, point = path.parent.parent.name, path.parent.name
    corner = next((name for name in ("ss_cold", "ff_hot", "tt") if point.startswith(name)), "tt")
    minutes = MINUTES.get(bench, {}).get(corner, 1.0)
    return f"{bench} {point}", minutes, GIGABYTES.get(bench, DECK_GB)


def claim(slot, pid, gigabytes, name):
    """Writes into a held slot the process whose memory the slot reserves. The new text goes in
    before the file is cut to it, so a reader never finds the slot empty."""
    text = f"{pid} {gigabytes} {name}\n".encode()
    os.pwrite(slot, text, 0)
    os.ftruncate(slot, len(text))


class Pool:
    """Tickets wait in FOLDER/queue, one file each, named by priority; slots are locked files."""

    def __init__(self):
        self.queue = FOLDER / "queue"
        self.queue.mkdir(parents=True, exist_ok=True)
        self.count = slot_count()

    def held(self):
        """Memory still to come of the runs that hold slots, in GB, and the free slot files. A
        slot names the ngspice process itself once it has started, so its resident memory
        counts against what it will take."""
        coming, free = 0.0, []
        for index in range(self.count):
            path = FOLDER / f"slot{index}"
            handle = os.open(path, os.O_RDWR | os.O_CREAT)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                free.append(path)
            except BlockingIOError:
                words = Path(path).read_text().split()
                if len(words) >= 2:
                    rss = resident_gb(int(words[0]))
                    coming += max(0.0, float(words[1]) - (rss or 0.0)) if rss is not None else 0.0
            finally:
                os.close(handle)
        return coming, free

    def first(self):
        """The live ticket that goes next: the longest run, then the oldest."""
        best = None
        for ticket in self.queue.iterdir():
            minutes, stamp, pid = ticket.name.split("_")
            if not alive(int(pid)):
                ticket.unlink(missing_ok=True)
                continue
            key = (-float(minutes), int(stamp))
            if best is None or key < best[0]:
                best = (key, ticket)
        return best[1] if best else None

    def take(self, name, minutes, gigabytes):
        """Waits for a slot; returns its locked file descriptor, which holds the slot until it is
        closed or the process ends."""
        ticket = self.queue / f"{minutes:011.3f}_{time.time_ns()}_{os.getpid()}"
        ticket.touch()
        told = False
        try:
            while True:
                with open(FOLDER / "grant", "w") as grant:
                    fcntl.flock(grant, fcntl.LOCK_EX)
                    if self.first() == ticket:
                        coming, free = self.held()
                        if free and available_gb() - coming >= gigabytes:
                            handle = os.open(free[0], os.O_RDWR)
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                            claim(handle, os.getpid(), gigabytes, name)
                            return handle
                if not told:
                    print(f"pool: {name} queued ({minutes:g} min expected, {self.count} slots)", flush=True)
                    told = True
                time.sleep(POLL_SECONDS)
        finally:
            ticket.unlink(missing_ok=True)


def real_ngspice():
    """The first ngspice on PATH that is no pool's entry: neither this one nor that of another
    copy of the project (a planted fault's copy runs with the project's own entry on PATH)."""
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        candidate = Path(folder or ".") / "ngspice"
        pool_entry = (candidate.resolve().parent.parent / "pool.py").is_file()
        if not pool_entry and os.access(candidate, os.X_OK) and candidate.is_file():
            return str(candidate)
    raise SystemExit("pool: no ngspice on PATH besides the pools' own")


def run_ngspice(arguments):
    """ngspice ARGUMENTS, once the pool gives it a slot; returns ngspice's exit code. The run's
    name and minutes come from MEGARON_RUN (name,minutes) where a whole-ADC bench sets it, with
    RUN_GB of memory, else from the deck's folder. Each run ends with a line in the ledger that
    MEGARON_LEDGER names, if set: its name, expected minutes, seconds queued, CPU seconds and
    exit code."""
    given = os.environ.pop("MEGARON_RUN", "")
    if given:
        name, minutes = given.split(",")
        minutes, gigabytes = float(minutes), RUN_GB
    else:
        decks = [word for word in arguments if not word.startswith("-")]
        name, minutes, gigabytes = estimate(decks[-1]) if decks else ("ngspice", 1.0, DECK_GB)
    queued = time.time()
    slot = Pool().take(name, minutes, gigabytes)
    waited = time.time() - queued
    print(f"pool: {name} started after {waited:.0f} s in the queue", flush=True)

    # run ngspice as a child, so that its CPU time is known; pass on a stop
    program = real_ngspice()
    child = subprocess.Popen([program, *arguments])
    claim(slot, child.pid, gigabytes, name)
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, lambda number, frame: child.send_signal(number))
    while True:
        try:
            _, status, usage = os.wait4(child.pid, 0)
            break
        except ChildProcessError:
            status, usage = 255 << 8, None
            break
        except InterruptedError:
            continue
    os.close(slot)
    code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime if usage else 0.0
    ledger = os.environ.get("MEGARON_LEDGER")
    if ledger:
        with open(ledger, "a") as record:
            fcntl.flock(record, fcntl.LOCK_EX)
            record.write(f"{name}\t{minutes:.2f}\t{waited:.0f}\t{seconds:.1f}\t{code}\n")
    return code


def corner_of(point):
    return next((name for name in ("ss_cold", "ff_hot", "tt") if point.startswith(name)), point)


def report(ledger):
    """Core-minutes of the ledger's runs by testbench and corner, their total and the longest runs."""
    rows = [line.split("\t") for line in Path(ledger).read_text().splitlines() if line.strip()]
    if not rows:
        raise SystemExit(f"pool: the ledger {ledger} holds no run")
    table, runs = {}, []
    for name, minutes, waited, seconds, code in rows:
        bench, point = (name.split() + ["-"])[:2]
        key = (bench, corner_of(point))
        table[key] = table.get(key, 0.0) + float(seconds) / 60
        runs.append((float(seconds) / 60, name, int(code)))
    corners = sorted({corner for _, corner in table}, key=lambda c: ("tt", "ss_cold", "ff_hot").index(c) if c in ("tt", "ss_cold", "ff_hot") else 9)
    print("ngspice core-minutes by testbench and corner (tools/pool.py report):")
    print(f"  {'testbench':<12}" + "".join(f"{corner:>10}" for corner in corners) + f"{'all':>10}")
    for bench in sorted({bench for bench, _ in table}, key=lambda b: -sum(v for (n, _), v in table.items() if n == b)):
        cells = [table.get((bench, corner)) for corner in corners]
        print(f"  {bench:<12}" + "".join(f"{cell:>10.1f}" if cell is not None else f"{'':>10}" for cell in cells)
              + f"{sum(cell or 0 for cell in cells):>10.1f}")
    print(f"  total {sum(table.values()):.1f} core-minutes in {len(runs)} ngspice runs")
    for minutes, name, code in sorted(runs, reverse=True)[:3]:
        print(f"  longest: {name}, {minutes:.1f} minutes" + (f" (exit code {code})" if code else ""))
    failed = [name for _, name, code in runs if code]
    if failed:
        print(f"  {len(failed)} runs ended with an error: {', '.join(failed[:5])}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["report"]:
        report(sys.argv[2])
    else:
        sys.exit(run_ngspice(sys.argv[1:]))
