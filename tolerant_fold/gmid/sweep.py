"""gm/ID sweeps: one ngspice run a device, process and temperature, in its own folder, read back into a table."""

import math
import os
import platform
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .. import DesignError, kit, ngspice
from ..files import read_text
from ..netlist import device_line
from . import DEVICES, PROCESSES, TEMPS_C, bins, environment, grid as grid_mod, table, table_name

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg")
SIGN = {"nfet": 1, "pfet": -1}
VDS_AC_V = 0.9      # drain bias of the AC run that finds each length's overlap capacitance
WORKERS_MAX = 32    # the pool never runs more ngspice processes than this, nor more than the usable CPUs


def instance(index, device, l_um, grid):
    """The netlist's own device line (tolerant_fold.netlist), so the tables hold what the design's cells simulate."""
    name = f"L{index}"
    line = device_line(name, f"d g{index} 0 b", {"kind": device, "w_um": grid.w_um, "l_um": l_um, "nf": grid.nf})
    return {"name": f"x{name.lower()}", "line": line}


def vectors(device, grid):
    model = DEVICES[device]
    return [f"@m.xl{i}.m{model}[{q}]" for i in range(len(grid.l_um)) for q in QUANTITIES]


def render(device, process, temp_c, grid, kit_name=None):
    """The sweep deck of one device, process and temperature."""
    if device not in DEVICES:
        raise DesignError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    for l_um in grid.l_um:
        bins.check_inside(device, l_um, grid.w_um / grid.nf, kit_name)
    bins.check_edges_held(device, grid.l_um, grid.w_um / grid.nf, "grid", kit_name)
    return environment().get_template("sweep.sp.j2").render(
        model=DEVICES[device], process=process, temp_c=temp_c, w_um=grid.w_um, nf=grid.nf, sign=SIGN[device],
        header=ngspice.header(process, temp_c, {}, kit_name).rstrip("\n"),
        devices=[instance(i, device, l_um, grid) for i, l_um in enumerate(grid.l_um)],
        vectors=vectors(device, grid), vds_v=grid.vds_v, vsb_v=grid.vsb_v, vds_ac_v=VDS_AC_V,
        vgs_max_v=grid.vgs_max_v, vgs_step_v=grid.vgs_step_v)


def read_wrdata(path, names, vgs_v, sign):
    """One wrdata file: the VGS column checked against the grid, then {vector: values}; anything else stops."""
    lines = read_text(path, "ngspice wrote no sweep file").splitlines()
    header = lines[0].split() if lines else []
    if header != ["v-sweep", *names]:
        raise DesignError(f"{path}: header is not v-sweep and the {len(names)} saved vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DesignError(f"{path}: unparsed line ({error})") from None
    if data.shape != (len(vgs_v), len(names) + 1):
        raise DesignError(f"{path}: {data.shape[0]} rows x {data.shape[1] if data.ndim == 2 else 0} columns, "
                          f"not {len(vgs_v)} x {len(names) + 1}")
    if not np.all(np.isfinite(data)):
        raise DesignError(f"{path}: a value is not a finite number")
    if np.max(np.abs(sign * data[:, 0] - np.array(vgs_v))) > 1e-6:
        raise DesignError(f"{path}: the swept VGS is not the grid's")
    return {name: data[:, i + 1] for i, name in enumerate(names)}


def read_run(folder, device, grid, log_text):
    """The run's wrdata files and printed capacitances as {quantity: array (L, VGS, VDS, VSB)} of magnitudes."""
    printed = ngspice.values(log_text)
    if printed.get("sweep_done") != [1.0]:
        raise DesignError(f"{folder}: the sweep deck did not reach its end")
    sign, names, n_l = SIGN[device], vectors(device, grid), len(grid.l_um)
    raw = {q: np.empty(grid.shape) for q in QUANTITIES}
    for isb in range(len(grid.vsb_v)):
        for ids in range(len(grid.vds_v)):
            columns = read_wrdata(Path(folder) / f"sweep_{isb}_{ids}.txt", names, grid.vgs_v, sign)
            for il in range(n_l):
                for q in QUANTITIES:
                    raw[q][il, :, ids, isb] = columns[names[il * len(QUANTITIES) + QUANTITIES.index(q)]]
    try:
        cov_f = np.array([printed[f"cgac{i}"][0] - printed[f"cggop{i}"][0] for i in range(n_l)])
    except KeyError as error:
        raise DesignError(f"{folder}: ngspice printed no {error.args[0]}") from None
    if np.any(cov_f <= 0):
        raise DesignError(f"{folder}: an overlap capacitance came out at or below 0 ({cov_f})")
    # ngspice prints a conducting pfet's id as a positive number too: one sign over the whole run, then magnitudes
    id_a = np.abs(raw["id"])
    bad = (np.sign(raw["id"]) != np.sign(raw["id"].flat[0])) | (id_a == 0) | (raw["gm"] <= 0) | (raw["gds"] <= 0)
    if np.any(bad):
        where = tuple(int(i) for i in np.argwhere(bad)[0])
        raise DesignError(f"{folder}: ID changes sign, or ID, gm or gds is at or below 0, at grid index {where}")
    cgg_f = raw["cgg"] + cov_f[:, None, None, None]
    return {"id_w_a_um": id_a / grid.w_um,
            "gm_id_per_v": raw["gm"] / id_a,
            "gm_gds": raw["gm"] / raw["gds"],
            "ft_hz": raw["gm"] / (2 * math.pi * cgg_f),
            "vth_v": np.abs(raw["vth"]),
            "vdsat_v": np.abs(raw["vdsat"]),
            "cgg_w_f_um": cgg_f / grid.w_um}, cov_f


def machine():
    """The machine a run was made on: CPU model and count, as the figures name it."""
    model = platform.processor() or platform.machine()
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{model}, {os.cpu_count()} CPUs ({platform.system()} {platform.machine()})"


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise DesignError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", text)
    return f"ngspice-{match[1]}" if match else "ngspice (version not printed)"


def run_stamp():
    """Command, date and machine of this run, stored in every table and named by every figure."""
    command = "python3 -m tolerant_fold " + " ".join(sys.argv[1:]) if sys.argv and sys.argv[0].endswith(
        ("__main__.py", "tolerant_fold")) else "tolerant_fold.gmid.sweep.build"
    return {"command": command, "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "machine": machine(), "simulator": ngspice_version()}


def drop_raw(folder):
    for raw in Path(folder).glob("sweep_*.txt"):
        raw.unlink()


def sweep_one(device, process, temp_c, grid, out_dir, kit_name=None, stamp=None, run=ngspice.run):
    """Run one sweep in out_dir/runs/NAME and write out_dir/NAME.csv atomically; returns the table's path."""
    name = table_name(device, process, temp_c)
    folder = Path(out_dir) / "runs" / name
    try:
        log = run(render(device, process, temp_c, grid, kit_name), folder, "sweep")
    except Stopped:
        drop_raw(folder)
        raise
    columns, cov_f = read_run(folder, device, grid, log)
    drop_raw(folder)  # read and checked: the run folder keeps the deck and the log only
    meta = {"device": device, "model": DEVICES[device], "process": process, "temp_c": temp_c,
            "kit": kit.kit_dir(kit_name).name, "library": "$PDK_ROOT/" + str(kit.model_library(kit_name).relative_to(kit.pdk_root())),
            "magnitudes": device == "pfet",
            "note": ("pfet: every voltage, current and Vth is a magnitude (|VGS|, |VDS|, |VSB|, |ID|, |Vth|, |Vdsat|)"
                     if device == "pfet" else "nfet: voltages as applied, source at 0 V"),
            "cgg": "instance cgg plus overlap and fringe from a 1 MHz AC run at VGS = 0; ft_hz = gm / (2 pi cgg)",
            "overlap_f": [float(f"{c:.6g}") for c in cov_f],
            "bin_of_w": bins.model_bin(device, grid.l_um[0], grid.w_um / grid.nf, kit_name)[1][2:],
            "run": stamp or run_stamp(), "grid": grid.as_dict(), "rows": grid.rows}
    path = Path(out_dir) / f"{name}.csv"
    table.write(path, meta, grid, columns)
    return path


def workers(jobs, requested=None):
    """Worker count: the CPUs this process may run on, or fewer if asked; never more than the jobs or WORKERS_MAX."""
    cpus = len(os.sched_getaffinity(0))
    return max(1, min(requested or cpus, cpus, jobs, WORKERS_MAX))


class Stopped(Exception):
    """An ngspice run refused or ended because its pool was stopped."""


class Runs:
    """The ngspice processes of one pool, each in its own process group, so that a stop can end them all."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def run(self, deck_text, folder, name="run", timeout_s=600):
        """ngspice.run's run in a process group of its own, started only while the pool is not stopped."""
        if self.stopped:
            raise Stopped(name)
        deck, environment = ngspice.prepare(deck_text, folder, name)

        # start under the lock: stop() sets the flag under it, so no run can start after a stop
        with self.lock:
            if self.stopped:
                raise Stopped(name)
            try:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, text=True,
                                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                           process_group=0)
            except FileNotFoundError:
                raise DesignError("ngspice is not on PATH") from None
            self.live.add(process)

        try:
            out, err = process.communicate(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            self.end(process)
            process.communicate()
            raise DesignError(f"ngspice ran over {timeout_s} s on {deck}") from None
        finally:
            with self.lock:
                self.live.discard(process)
        if self.stopped:
            raise Stopped(name)
        return ngspice.finish(out + err, deck, process.returncode)

    @staticmethod
    def end(process):
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def stop(self):
        """No further run starts; every running one is killed with its process group."""
        with self.lock:
            self.stopped = True
            for process in self.live:
                self.end(process)


def run_pool(jobs, requested=None):
    """Run each job(run) in a thread pool, run being the pool's own ngspice runner; every failure is reported.

    Any other exception, KeyboardInterrupt among them, stops the pool: no run starts after it, the running ones
    are killed, and every thread has ended before the exception goes on."""
    count = workers(len(jobs), requested)
    runs = Runs()
    results, failures = {}, []
    pool = ThreadPoolExecutor(max_workers=count)
    try:
        futures = {key: pool.submit(job, runs.run) for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except DesignError as error:
                failures.append(f"{key}: {error}")
    except BaseException:
        runs.stop()
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    if failures:
        raise DesignError(f"{len(failures)} of {len(jobs)} runs failed: " + "; ".join(failures))
    return results, count


def build(out_dir, grid=grid_mod.DEFAULT, devices=tuple(DEVICES), processes=PROCESSES, temps_c=TEMPS_C,
          kit_name=None, jobs=None, with_mismatch=True):
    """Every table (and the mismatch runs) in parallel; returns ({name: path}, workers used)."""
    from . import mismatch
    kit.model_library(kit_name)
    grid_mod.check(grid)
    for process in processes:
        if process not in kit.PROCESSES:
            raise DesignError(f"process {process!r} is not one of {', '.join(kit.PROCESSES)}")
    mismatch_path = Path(out_dir) / "mismatch.toml"
    kept = mismatch.kept_entries(mismatch_path, devices, kit_name) if with_mismatch else {}
    stamp = run_stamp()
    work = {table_name(d, p, t): (lambda run, d=d, p=p, t=t: sweep_one(d, p, t, grid, out_dir, kit_name, stamp, run))
            for d in devices for p in processes for t in temps_c}
    if with_mismatch:
        work.update({f"mismatch_{d}": (lambda run, d=d: mismatch.run_device(d, out_dir, kit_name, run=run))
                     for d in devices})
    results, count = run_pool(work, jobs)
    if with_mismatch:
        results["mismatch"] = mismatch.write(mismatch_path, {d: results.pop(f"mismatch_{d}") for d in devices},
                                             stamp, kept, kit_name)
    return results, count
