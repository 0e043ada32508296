"""Sign-off figures from signoff's spec/values.csv as markdown tables."""

import csv
import math
import re
from pathlib import Path

from . import DesignError, ngspice
from .files import read_text, read_toml

COLUMNS = ("row", "where", "value", "unit", "netlist")
STATISTIC = re.compile(r"\S+, \S+ of \d+ samples")


def config_corners(path, root):
    """The corner names of a sign-off configuration and of every file it includes, in order."""
    path = Path(path)
    config = read_toml(path)
    includes = config.get("include", [])
    names = []
    for include in [includes] if isinstance(includes, str) else includes:
        names += config_corners(Path(root) / include, root)
    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise DesignError(f"{path}: a [[corner]] has no name")
        names.append(corner["name"])
    return names


def check_corners(values, corners, path, config):
    """Every corner of the configuration has figures in values, and values has no other corner."""
    found = set(corners_of(values))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DesignError(f"{path}: no figures for corner {', '.join(missing)} of {config}")
    extra = sorted(found - set(corners))
    if extra:
        raise DesignError(f"{path}: corner {', '.join(extra)} is not a corner of {config}")


def read_values(path):
    """{corner: {row: value}} in the file's order; a missing, garbled or incomplete file stops naming it."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise DesignError(f"{path}: columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
            found = {}
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DesignError(f"{path}, line {line}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise DesignError(f"{path}, line {line}: value {record['value']!r} is not a finite number")
                found.setdefault(record["where"], {})[record["row"]] = value
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found (run `signoff run` first)") from None
    if not found:
        raise DesignError(f"{path}: no figures")
    return found


def corners_of(values):
    """values without its statistics over samples ('tt, 3sigma of 40 samples'), which are not corners."""
    return {where: figures for where, figures in values.items() if not STATISTIC.fullmatch(where)}


def corner_table_md(values, rows, digits=2):
    """Markdown: a line a corner, a column a row; every corner must have every row."""
    lines = ["| Corner | " + " | ".join(rows) + " |", "|---|" + "---|" * len(rows)]
    for corner, figures in corners_of(values).items():
        missing = [row for row in rows if row not in figures]
        if missing:
            raise DesignError(f"corner {corner} has no figure for {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[row]:.{digits}f}" for row in rows) + " |")
    return "\n".join(lines) + "\n"


def change_table_md(before, after, rows, digits=3):
    """Markdown: a line a corner, each row's figure before, after and after - before, then the largest change."""
    before, after = corners_of(before), corners_of(after)
    if set(before) != set(after):
        raise DesignError(f"the runs differ in corners: {', '.join(sorted(set(before) ^ set(after)))}")
    head = [f"{row} {part}" for row in rows for part in ("before", "after", "change")]
    lines = ["| Corner | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    largest = {row: (0.0, None) for row in rows}
    for corner, figures in after.items():
        cells = []
        for row in rows:
            if row not in figures or row not in before[corner]:
                raise DesignError(f"corner {corner} has no figure for {row} in both runs")
            change = figures[row] - before[corner][row]
            if largest[row][1] is None or abs(change) > abs(largest[row][0]):
                largest[row] = (change, corner)
            cells += [f"{before[corner][row]:.{digits}f}", f"{figures[row]:.{digits}f}", f"{change:+.{digits}f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    summary = ", ".join(f"{row} {change:+.{digits}f} at {corner}" for row, (change, corner) in largest.items())
    return "\n".join(lines) + f"\n\nLargest change: {summary}.\n"


# SWITCH_TRACK RUNS

TRACK_VGS = ("vgs_in_end_v", "vgs_top_end_v", "vgs_flip_end_v", "vgs_short_end_v")
TRACK_RON = ("inu", "ind", "topu", "topd", "flipu", "flipd", "shorta", "shortb")
TRACK_FIGURES = TRACK_VGS + tuple(f"ron_{label}" for label in TRACK_RON)
TRACK_COLUMNS = ("corner", "figure", "value")
# the bench's own maxima, against which the Ron worked out here from its V/I measures is checked
TRACK_PRINTED = {"ron_in_ohm": ("inu", "ind"), "ron_top_ohm": ("topu", "topd"), "ron_flip_ohm": ("flipu", "flipd"),
                 "ron_short_ohm": ("shorta", "shortb")}


def track_logs(folders):
    """{corner: run.log} of switch_track in each folder: a `signoff run` or `signoff sim` folder, or a copy of one,
    which holds spec/switch_track/CORNER/run.log."""
    found = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise DesignError(f"{folder}: no such folder")
        logs = sorted(folder.glob("spec/switch_track/*/run.log"))
        if not logs:
            raise DesignError(f"{folder}: no spec/switch_track/CORNER/run.log in it")
        for log in logs:
            corner = log.parent.name
            if corner in found:
                raise DesignError(f"switch_track at {corner} is in {found[corner]} and in {log}")
            found[corner] = log
    return found


def track_figures(log):
    """Each switch's Vgs at the end of the on phase and each instance's Ron, from one switch_track log.

    Ron is the bench's V/I: the change of the voltage across over the change of the meter's current across the
    probe step. Each figure must stand exactly once; a failed measure stops."""
    try:
        values = ngspice.values(read_text(log))
    except DesignError as error:
        raise DesignError(f"{log}: {error}") from None

    def one(name):
        found = values.get(name, [])
        if len(found) != 1:
            raise DesignError(f"{log}: {len(found)} lines '{name} = number', not one")
        return found[0]

    figures = {name: one(name) for name in TRACK_VGS}
    for label in TRACK_RON:
        current = one(f"ia1_{label}") - one(f"ia0_{label}")
        if current == 0:
            raise DesignError(f"{log}: no current step in {label}'s meter")
        figures[f"ron_{label}"] = abs((one(f"va1_{label}") - one(f"va0_{label}")) / current)
    for printed, labels in TRACK_PRINTED.items():
        worst = max(figures[f"ron_{label}"] for label in labels)
        if not math.isclose(one(printed), worst, rel_tol=1e-3):
            raise DesignError(f"{log}: {printed} = {one(printed):g} ohm, but its V/I measures give {worst:g} ohm")
    return figures


def track_csv(logs):
    """The csv of track_figures, a line a corner and figure, corners in name order."""
    lines = [",".join(TRACK_COLUMNS)]
    for corner in sorted(logs):
        lines += [f"{corner},{name},{value:.7g}" for name, value in track_figures(logs[corner]).items()]
    return "\n".join(lines) + "\n"


def read_track_csv(path):
    """{corner: {figure: value}} of a recorded switch_track csv; a missing, garbled or incomplete file stops."""
    path = Path(path)
    found = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != TRACK_COLUMNS:
                raise DesignError(f"{path}: columns are {reader.fieldnames}, not {', '.join(TRACK_COLUMNS)}")
            for line, record in enumerate(reader, start=2):
                corner, name = record["corner"], record["figure"]
                if not corner:
                    raise DesignError(f"{path}, line {line}: no corner")
                if name not in TRACK_FIGURES:
                    raise DesignError(f"{path}, line {line}: {name!r} is not a switch_track figure")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DesignError(f"{path}, line {line}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value) or value <= 0:
                    raise DesignError(f"{path}, line {line}: value {record['value']!r} is not a number above 0")
                if name in found.get(corner, {}):
                    raise DesignError(f"{path}, line {line}: {name} at {corner} a second time")
                found.setdefault(corner, {})[name] = value
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found") from None
    if not found:
        raise DesignError(f"{path}: no figures")
    for corner, figures in found.items():
        missing = [name for name in TRACK_FIGURES if name not in figures]
        if missing:
            raise DesignError(f"{path}: {corner} has no {', '.join(missing)}")
    return found
