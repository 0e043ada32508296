"""Sign-off figures from signoff's spec/values.csv as markdown tables."""

import csv
import math
import re
from pathlib import Path

from . import DesignError
from .files import read_toml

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
