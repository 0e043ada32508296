"""`tolerant-fold layout`: build/netlist/CELL.spice to build/mag/CELL.tcl, then Magic to build/mag/*.mag and
build/gds/CELL.gds. Magic writes into a scratch folder; the files are moved into place only when all are there,
so a failed run leaves the previous outputs or none, never half a file."""

import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import DesignError, ROOT, kit
from ..files import number, read_toml, write_atomic
from ..sizes import read_sizes
from . import latchup, magic_tcl, netlist_read, place

TARGETS = ROOT / "design/targets.toml"
MAGIC_SECONDS = 600            # one Magic run; the script itself has no loops
MAX_SCRIPT_LINES = 200_000     # a runaway plan stops before Magic sees it
SIZE_TOLERANCE = 1e-3          # the netlist's W and L against design/sizes.toml


def layout_targets(path=TARGETS):
    """[layout] of design/targets.toml: (pair_units, finger_max_um)."""
    table = read_toml(path)
    pair_units = table.get("layout", {}).get("pair_units")
    if not isinstance(pair_units, int) or isinstance(pair_units, bool) or pair_units < 1:
        raise DesignError(f"{path}: layout.pair_units must be a whole number, 1 or more")
    return pair_units, number(table, "layout.finger_max_um", path)


def check_against_sizes(subckt, netlist_path, sizes_path, finger_max_um):
    """The netlist must be the one written from the current sizes. Returns notes on fingers over finger_max_um,
    which the layout draws as the netlist has them (the sizer owns nf)."""
    devices, notes = read_sizes(sizes_path)["device"], []
    for one in subckt.devices:
        sized = devices.get(one.name)
        if sized is None:
            raise DesignError(f"{netlist_path}: {one.name} is not in {sizes_path}; run `tolerant-fold netlist`")
        for key, value in (("w_um", one.w_um), ("l_um", one.l_um), ("nf", one.nf)):
            if abs(sized[key] - value) > SIZE_TOLERANCE * max(abs(value), 1):
                raise DesignError(f"{netlist_path}: {one.name} has {key} {value}, {sizes_path} {sized[key]}; "
                                  "run `tolerant-fold netlist`")
        if one.wf_um > finger_max_um + 1e-6:
            notes.append(f"{one.name}'s finger of {one.wf_um:.3f} um is over layout.finger_max_um = {finger_max_um} um")
    return notes


def plan(cell, sizes_path, out_dir, targets_path=TARGETS):
    """The Layout of cell from its netlist under out_dir, checked against the sizes and targets."""
    netlist_path = Path(out_dir) / "netlist" / f"{cell}.spice"
    subckt = netlist_read.read_subckt(netlist_path, cell)
    pair_units, finger_max_um = layout_targets(targets_path)
    notes = check_against_sizes(subckt, netlist_path, sizes_path, finger_max_um)
    try:
        layout = place.ota_layout(subckt, pair_units)
    except DesignError as error:
        raise DesignError(f"{netlist_path}: {error}") from None
    found = latchup.out_of_reach(latchup.flatten(layout))
    if found:
        raise DesignError(f"{netlist_path}: the layout would fail latch-up: {latchup.describe(found)}")
    layout.notes += notes
    return layout


def run_magic(mag_dir, tcl_path, kit_name, log_path):
    """Magic on the script, from mag_dir, with a time limit; its output goes to log_path. Returns the output."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc(kit_name)), str(tcl_path)]
    try:
        done = subprocess.run(command, cwd=mag_dir, capture_output=True, text=True, timeout=MAGIC_SECONDS,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DesignError(f"{tcl_path}: magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"{tcl_path}: Magic ran over {MAGIC_SECONDS} s") from None
    output = done.stdout + done.stderr
    write_atomic(log_path, output)
    return done.returncode, output


def build(cell, sizes_path, out_dir, kit_name=None, targets_path=TARGETS):
    """Write build/mag/CELL.tcl, run Magic, and move CELL.mag, its subcells and build/gds/CELL.gds into place.
    Returns the GDS path. Magic failing or leaving out a file stops with a DesignError naming the file."""
    started = time.monotonic()
    layout = plan(cell, sizes_path, out_dir, targets_path)
    mag_dir, gds_dir = Path(out_dir) / "mag", Path(out_dir) / "gds"
    part = f".{cell}.part"
    text = magic_tcl.script(layout, part, f"{cell}.gds")
    if text.count("\n") > MAX_SCRIPT_LINES:
        raise DesignError(f"{mag_dir / f'{cell}.tcl'}: {text.count(chr(10))} lines, over {MAX_SCRIPT_LINES}")
    tcl_path = mag_dir / f"{cell}.tcl"
    write_atomic(tcl_path, text)
    scratch = mag_dir / part
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    try:
        code, output = run_magic(mag_dir, tcl_path.resolve(), kit_name, mag_dir / f"{cell}.log")
        if magic_tcl.ERROR_MARK in output or magic_tcl.DONE_MARK not in output or code != 0:
            complaint = next((line for line in output.splitlines() if magic_tcl.ERROR_MARK in line), f"exit status {code}")
            raise DesignError(f"{tcl_path}: Magic failed ({complaint}); see {mag_dir / f'{cell}.log'}")
        wanted = [scratch / f"{cell}.gds"] + [scratch / f"{one.name}.mag" for one in layout.cells]
        for path in wanted:
            if not path.is_file() or path.stat().st_size == 0:
                final = gds_dir / path.name if path.suffix == ".gds" else mag_dir / path.name
                raise DesignError(f"{final}: Magic did not write it (running {tcl_path})")
        _install(scratch, mag_dir, gds_dir, cell)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    seconds = time.monotonic() - started
    box = layout.cell(cell).box
    note = "; ".join(layout.notes)
    write_atomic(mag_dir / f"{cell}.summary", f"{cell}: {box.width_um:.2f} x {box.height_um:.2f} um, "
                 f"{seconds:.1f} s; {note}\n")
    return gds_dir / f"{cell}.gds"


def _install(scratch, mag_dir, gds_dir, cell):
    """Move every .mag and the GDS out of the scratch folder; device cells of earlier runs are removed."""
    gds_dir.mkdir(parents=True, exist_ok=True)
    made = {path.name for path in scratch.glob("*.mag")}
    for stale in mag_dir.glob("sky130_fd_pr__*.mag"):
        if stale.name not in made:
            stale.unlink()
    for path in scratch.glob("*.mag"):
        os.replace(path, mag_dir / path.name)
    os.replace(scratch / f"{cell}.gds", gds_dir / f"{cell}.gds")
