"""Tests of the pool of ngspice runs"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import pool  # noqa: E402

FAKE = """#!/bin/sh
echo "$MARK" >> "$ORDER"
sleep 0.4
exit 3
"""


def test_a_deck_of_signoff_is_named_and_costed_from_its_folder(tmp_path):
    name, minutes, gigabytes = pool.estimate(tmp_path / "spec" / "loops" / "ss_cold" / "run.sp")
    assert (name, minutes, gigabytes) == ("loops ss_cold", pool.MINUTES["loops"]["ss_cold"], 1.8)
    name, minutes, _ = pool.estimate(tmp_path / "spec" / "mismatch" / "ff_hot_sample_7" / "run.sp")
    assert (name, minutes) == ("mismatch ff_hot_sample_7", pool.MINUTES["mismatch"]["ff_hot"])
    assert pool.estimate(tmp_path / "spec" / "unknown" / "tt" / "run.sp")[1] == 1.0


@pytest.fixture
def fake_ngspice(tmp_path):
    """A PATH whose ngspice records its run's mark, after the pool's own entry."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    return os.pathsep.join([str(ROOT / "tools" / "bin"), str(folder), os.environ["PATH"]])


def test_queued_runs_start_longest_first_and_the_ledger_counts_them(tmp_path, fake_ngspice):
    order, ledger = tmp_path / "order.txt", tmp_path / "ledger.tsv"
    base = os.environ | {"PATH": fake_ngspice, "MEGARON_POOL": str(tmp_path / "pool"), "MEGARON_POOL_SLOTS": "1",
                         "ORDER": str(order), "MEGARON_LEDGER": str(ledger)}

    # the first run takes the only slot; three more queue behind it, shortest first
    runs = []
    for mark, minutes in (("first", 1), ("short", 2), ("long", 9), ("middle", 5)):
        environment = base | {"MARK": mark, "MEGARON_RUN": f"bench tt {mark},{minutes}"}
        runs.append(subprocess.Popen([str(ROOT / "tools" / "bin" / "ngspice"), "-b", "deck.sp"], env=environment,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
        time.sleep(0.15)
    outputs = [run.communicate(timeout=30)[0] for run in runs]
    print("".join(outputs))

    assert order.read_text().split() == ["first", "long", "middle", "short"]
    assert [run.returncode for run in runs] == [3, 3, 3, 3]
    rows = [line.split("\t") for line in ledger.read_text().splitlines()]
    assert sorted(row[0] for row in rows) == ["bench tt first", "bench tt long", "bench tt middle", "bench tt short"]
    assert all(row[4] == "3" for row in rows)


def test_the_report_sums_core_minutes_by_testbench_and_corner(tmp_path, capsys):
    ledger = tmp_path / "ledger.tsv"
    ledger.write_text("sine ss_cold segment0\t30\t0\t1800.0\t0\n"
                      "sine ss_cold segment1\t30\t5\t600.0\t0\n"
                      "loops tt\t19\t0\t120.0\t0\n"
                      "settle ss_cold_temp_-20\t14\t0\t300.0\t1\n")
    pool.report(ledger)
    text = capsys.readouterr().out
    assert "total 47.0 core-minutes in 4 ngspice runs" in text
    sine = next(line for line in text.split("\n") if line.strip().startswith("sine"))
    assert sine.split()[1:] == ["40.0", "40.0"]
    assert "longest: sine ss_cold segment0, 30.0 minutes" in text
    assert "1 runs ended with an error: settle ss_cold_temp_-20" in text


def test_an_empty_or_garbled_ledger_fails(tmp_path):
    ledger = tmp_path / "ledger.tsv"
    ledger.write_text("")
    with pytest.raises(SystemExit):
        pool.report(ledger)
    ledger.write_text("sine tt segment0\t30\n")
    with pytest.raises(ValueError):
        pool.report(ledger)


def test_a_running_slot_names_the_ngspice_process_not_the_waiting_wrapper(tmp_path, fake_ngspice):
    environment = os.environ | {"PATH": fake_ngspice, "MEGARON_POOL": str(tmp_path / "pool"), "MEGARON_POOL_SLOTS": "1",
                                "ORDER": str(tmp_path / "order.txt"), "MARK": "one", "MEGARON_RUN": "bench tt one,1"}
    wrapper = subprocess.Popen([str(ROOT / "tools" / "bin" / "ngspice"), "-b", "deck.sp"], env=environment,
                               stdout=subprocess.DEVNULL)
    time.sleep(0.25)
    pid, gigabytes, *name = (tmp_path / "pool" / "slot0").read_text().split()
    wrapper.wait(timeout=30)

    # the memory still to come is judged from this process's resident size
    assert int(pid) != wrapper.pid
    assert (float(gigabytes), name) == (pool.RUN_GB, ["bench", "tt", "one"])


def test_a_copy_of_the_pool_passes_over_the_projects_entry_to_the_real_ngspice(tmp_path, fake_ngspice):
    """A planted fault's copy calls its own entry while the project's comes first on PATH: the run
    must wait in the pool once and reach the real ngspice, not pass through both entries."""
    copy = tmp_path / "copy" / "tools"
    (copy / "bin").mkdir(parents=True)
    for name in ("pool.py", "bin/ngspice"):
        (copy / name).write_text((ROOT / "tools" / name).read_text())
    (copy / "bin" / "ngspice").chmod(0o755)
    order, ledger = tmp_path / "order.txt", tmp_path / "ledger.tsv"
    environment = os.environ | {"PATH": fake_ngspice, "MEGARON_POOL": str(tmp_path / "pool"), "ORDER": str(order),
                                "MEGARON_LEDGER": str(ledger), "MARK": "copy", "MEGARON_RUN": "bench tt copy,1"}
    done = subprocess.run([str(copy / "bin" / "ngspice"), "-b", "deck.sp"], env=environment,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 3, done.stdout + done.stderr
    assert order.read_text().split() == ["copy"]
    assert [line.split("\t")[0] for line in ledger.read_text().splitlines()] == ["bench tt copy"]
