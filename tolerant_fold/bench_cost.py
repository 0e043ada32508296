"""Cost of simulations in core-seconds (user + sys of the child processes) and of fc_ota's sign-off."""

import math
import os
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import DesignError, ROOT, benches, ngspice

CORNER = "ss_1v62_m40"
SIGNOFF_RUN = ROOT / "build/signoff/fc_ota_study.sim.hold_tran/spec/hold_tran" / CORNER


@dataclass
class Timed:
    returncode: int
    wall_s: float
    core_s: float
    output: str


def run_timed(command, cwd=None, log=None):
    """One command and its own children, with their user + sys time from wait4."""
    start = time.monotonic()
    with open(log or os.devnull, "w") as sink:
        process = subprocess.Popen(command, cwd=cwd, stdout=sink, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = Path(log).read_text() if log else ""
    return Timed(process.returncode, time.monotonic() - start, usage.ru_utime + usage.ru_stime, output)


def children_core_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def per_ns(core_s, sim_ns):
    """Core-seconds per simulated ns; a missing, garbled or empty figure stops."""
    for name, value in (("core time", core_s), ("simulated time", sim_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"{name} {value!r} is not a positive number")
    return core_s / sim_ns


def figure(found, name):
    """The one value printed under name in an ngspice log's figures."""
    if name not in found:
        raise DesignError(f"the run printed no {name}")
    if len(found[name]) != 1:
        raise DesignError(f"the run printed {name} {len(found[name])} times")
    return found[name][0]


# STEP STUDY
def header_and_tail(run_sp):
    """signoff's deck for one corner split around the bench's body: models, options and parameters up to the
    cells, and the parameters it appends after .endc."""
    lines = Path(run_sp).read_text().split("\n")
    try:
        cells = lines.index(".include cells.spice")
        endc = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except ValueError:
        raise DesignError(f"{run_sp} is not a signoff run deck (no '.include cells.spice' or '.endc')") from None
    return "\n".join(lines[:cells + 1]) + "\n", "\n".join(lines[endc + 1:])


def study_deck(run_sp, step_ps, method, sizes_path, startup_ns=None, **settings):
    head, tail = header_and_tail(run_sp)
    extra = {"step_ps": step_ps, "method": method, **settings}
    if startup_ns is not None:
        extra["startup_track_ns"] = startup_ns
    body = benches.render("hold_tran", sizes_path, **extra).split("\n", 1)[1]
    return head + body + tail + ("" if tail.endswith("\n") else "\n")


def spiceinit(run_dir):
    """signoff's start-up file without its sourcepath line."""
    source = Path(run_dir).parents[2] / "spice/.spiceinit"
    if not source.is_file():
        raise DesignError(f"{source} is missing: run `signoff sim signoff/fc_ota_study.toml hold_tran` first")
    return "".join(line for line in source.read_text().splitlines(True) if "sourcepath" not in line)


def run_step(run_dir, folder, step_ps, method, sizes_path, startup_ns=None, **settings):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(run_dir) / "cells.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text(spiceinit(run_dir))
    (folder / "run.sp").write_text(study_deck(Path(run_dir) / "run.sp", step_ps, method, sizes_path, startup_ns,
                                                   **settings))
    timed = run_timed(["ngspice", "-b", "run.sp"], cwd=folder, log=folder / "run.log")
    if timed.returncode:
        raise DesignError(f"ngspice exited {timed.returncode} in {folder}")
    ngspice.check(timed.output, folder)
    found = ngspice.values(timed.output)
    sim_ns = figure(found, "sim_ns")
    return {"step_ps": step_ps, "method": method, "hold_vd": figure(found, "hold_vd"),
            "final_vd": figure(found, "final_vd"), "settle_err_mv": figure(found, "settle_err_mv"),
            "sim_ns": sim_ns, "core_s": timed.core_s, "wall_s": timed.wall_s,
            "core_s_per_ns": per_ns(timed.core_s, sim_ns)}


def step_table(rows, reference_ps, reference=None):
    """Each run's settled error and held value against the reference run's (by default the one at reference_ps),
    in mV."""
    if reference is None:
        reference = next((row for row in rows if row["step_ps"] == reference_ps), None)
    if reference is None:
        raise DesignError(f"no run at the reference step of {reference_ps} ps")
    for row in rows:
        row["d_settle_mv"] = abs(row["settle_err_mv"] - reference["settle_err_mv"])
        row["d_hold_mv"] = 1e3 * abs(row["hold_vd"] - reference["hold_vd"])
    return rows


def chosen_step(rows, bar_mv=0.1):
    """The largest step whose two differences from the reference stay under the bar."""
    passing = [row["step_ps"] for row in rows if row["d_settle_mv"] < bar_mv and row["d_hold_mv"] < bar_mv]
    if not passing:
        raise DesignError(f"no step keeps both differences under {bar_mv} mV")
    return max(passing)


def step_study(steps, method, out, sizes_path, run_dir=SIGNOFF_RUN, jobs=2, startup_ns=None, **settings):
    for name in ("run.sp", "cells.spice"):
        if not (Path(run_dir) / name).is_file():
            raise DesignError(f"{run_dir}: no {name} (run `signoff sim signoff/fc_ota_study.toml hold_tran "
                              f"--corner {CORNER}` first, or give --run-dir)")
    tag = "" if startup_ns is None else f"_start{startup_ns:g}"
    tag += "".join(f"_{name}{value:g}" for name, value in sorted(settings.items()))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_step, run_dir, Path(out) / f"{method}_{step:g}ps{tag}", step, method, sizes_path,
                               startup_ns, **settings) for step in sorted(steps)]
        return [future.result() for future in futures]


# SIGN-OFF BENCHMARK
def program(name):
    """The path of a program given by name or path; one that can't be run stops."""
    found = shutil.which(name)
    if not found:
        raise DesignError(f"{name}: no such program (not on PATH, or not an executable file)")
    return found


def signoff_benchmark(config, study_config, signoff="signoff", corner=CORNER):
    signoff = program(signoff)
    before, start = children_core_s(), time.monotonic()
    done = subprocess.run([signoff, "run", config], cwd=ROOT)
    wall_s, core_s = time.monotonic() - start, children_core_s() - before
    if done.returncode:
        raise DesignError(f"{signoff} run {config} exited {done.returncode}")
    hold = run_timed([signoff, "sim", study_config, "hold_tran", "--corner", corner], cwd=ROOT,
                     log=ROOT / "build/bench_signoff_hold_tran.log")
    if hold.returncode:
        raise DesignError(f"{signoff} sim {study_config} hold_tran exited {hold.returncode}")
    run_log = ROOT / "build/signoff" / f"{Path(study_config).stem}.sim.hold_tran/spec/hold_tran" / corner / "run.log"
    if not run_log.is_file():
        raise DesignError(f"{run_log} is missing after {signoff} sim")
    ngspice.check(run_log.read_text(), run_log)
    sim_ns = figure(ngspice.values(run_log.read_text()), "sim_ns")
    return {"signoff_core_min": core_s / 60, "signoff_wall_min": wall_s / 60, "hold_core_s": hold.core_s,
            "hold_sim_ns": sim_ns, "hold_core_s_per_ns": per_ns(hold.core_s, sim_ns)}
