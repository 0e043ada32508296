"""The tables verb keeps other devices' mismatch entries, counts usable CPUs and stops whole on SIGINT."""

import os
import signal
import subprocess
import sys
import time

import pytest

from tolerant_fold.files import read_toml
from tolerant_fold.gmid import sweep, table
from tolerant_fold.sizing.gmid_size import read_mismatch
from conftest import ROOT

GRID = "tests/cases/tables_safe/grid.toml"
POLLS = 6000    # process-tree polls, 10 ms apart


def tables(out, *options, taskset=None):
    command = [sys.executable, "-m", "tolerant_fold", "--out", str(out), "tables", "--grid", GRID, *options]
    return subprocess.run((["taskset", "-c", taskset] if taskset else []) + command, cwd=ROOT,
                          capture_output=True, text=True)


def ngspice_runs(root):
    """Pids of the `ngspice -b` processes whose parent chain leads to root."""
    parent = {}
    for name in filter(str.isdigit, os.listdir("/proc")):
        try:
            parent[int(name)] = int(open(f"/proc/{name}/stat").read().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
    found = set()
    for pid in parent:
        above = pid
        while above in parent and above not in (root, 0, 1):
            above = parent[above]
        try:
            if above == root and open(f"/proc/{pid}/cmdline").read().split("\0")[:2] == ["ngspice", "-b"]:
                found.add(pid)
        except OSError:
            continue
    return found


def ngspice_under(folder):
    """Pids of live ngspice processes working in folder, whatever their parent now."""
    found = set()
    for name in filter(str.isdigit, os.listdir("/proc")):
        try:
            if open(f"/proc/{name}/comm").read().strip() == "ngspice" and \
                    os.readlink(f"/proc/{name}/cwd").startswith(str(folder)):
                found.add(int(name))
        except OSError:
            continue
    return found


# PARTIAL RUN

def test_partial_run_keeps_the_other_devices_mismatch(tmp_path):
    first = tables(tmp_path, "--devices", "pfet", "--processes", "tt", "--temps", "27")
    assert first.returncode == 0, first.stderr
    pfet = read_toml(tmp_path / "gmid/mismatch.toml")["pfet"]

    second = tables(tmp_path, "--devices", "nfet", "--processes", "tt", "--temps", "27")
    assert second.returncode == 0, second.stderr
    merged = read_toml(tmp_path / "gmid/mismatch.toml")
    assert merged["pfet"] == pfet
    assert "--devices pfet" in merged["pfet"]["run"]["command"]
    assert "--devices nfet" in merged["nfet"]["run"]["command"]
    assert set(read_mismatch(tmp_path / "gmid")) == {"nfet", "pfet"}


@pytest.mark.parametrize("text, message", [
    ("[pfet\navt_mv_um = 8.9\n", "not valid TOML"),
    ('[run]\ncommand = "python3 -m tolerant_fold tables"\n\n[pfet]\nmodel = "sky130_fd_pr__pfet_01v8"\n'
     'avt_mv_um = 8.9\n', "kit is missing"),
], ids=["garbled", "without_kit"])
def test_mismatch_file_that_cannot_merge_stops_naming_it(tmp_path, text, message):
    path = tmp_path / "gmid/mismatch.toml"
    path.parent.mkdir()
    path.write_text(text)
    done = tables(tmp_path, "--devices", "nfet", "--processes", "tt", "--temps", "27")
    assert done.returncode == 2
    assert done.stderr.startswith(f"tolerant-fold tables: error: {path}: {message}") and done.stderr.count("\n") == 1
    assert path.read_text() == text and not list(path.parent.glob("*.csv"))


# WORKER COUNT

@pytest.mark.parametrize("cpus, jobs, requested, count", [
    ({6}, 30, None, 1), ({6}, 30, 4, 1), ({2, 3, 4, 5}, 30, None, 4), ({2, 3, 4, 5}, 2, None, 2),
    (set(range(64)), 64, None, sweep.WORKERS_MAX),
])
def test_workers_follow_the_usable_cpus(monkeypatch, cpus, jobs, requested, count):
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cpus, raising=False)
    assert sweep.workers(jobs, requested) == count


def test_tables_on_one_cpu_run_one_ngspice_at_a_time(tmp_path):
    done = tables(tmp_path, "--devices", "nfet", "--processes", "tt", "ss", "--temps", "27", "--no-mismatch",
                  taskset="2")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == f"tables: 2 files in {tmp_path / 'gmid'} from 1 parallel ngspice runs"


# SIGINT

def test_sigint_stops_tables_at_once_and_whole(tmp_path):
    command = [sys.executable, "-m", "tolerant_fold", "--out", str(tmp_path), "tables", "--grid", GRID,
               "--devices", "nfet", "--processes", "tt", "ss", "ff", "--temps", "27", "--no-mismatch", "--jobs", "1"]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    before = set()
    for _ in range(POLLS):
        before = ngspice_runs(process.pid)
        if before or process.poll() is not None:
            break
        time.sleep(0.01)
    assert before, "no ngspice run was seen"

    process.send_signal(signal.SIGINT)
    after = set()
    for _ in range(POLLS):
        if process.poll() is not None:
            break
        after |= ngspice_runs(process.pid)
        time.sleep(0.01)
    else:
        process.kill()
    out, err = process.communicate()

    assert process.returncode == 130, err
    assert err.startswith("tolerant-fold tables: interrupted") and err.count("\n") == 1, err
    assert after <= before, "an ngspice run started after SIGINT"
    assert not ngspice_under(tmp_path)
    made = tmp_path / "gmid"
    assert not list(made.rglob("*.part")) and not list(made.rglob("sweep_*.txt"))
    csvs = list(made.glob("*.csv"))
    assert len(csvs) < 3 and all(table.read(path) for path in csvs)
    assert not (made / "mismatch.toml").exists()
