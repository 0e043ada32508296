"""A sign-off run's figures as a markdown table, a corner a line, from signoff's spec/values.csv.

docs notes copy their corner tables from this, so that no figure is retyped."""

import csv
import re
from pathlib import Path

from . import DesignError

COLUMNS = ("row", "where", "value", "unit", "netlist")
STATISTIC = re.compile(r"\S+, \S+ of \d+ samples")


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
                found.setdefault(record["where"], {})[record["row"]] = value
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found (run `signoff run` first)") from None
    if not found:
        raise DesignError(f"{path}: no figures")
    return found


def corners(values):
    """values without its statistics over samples ('tt, 3sigma of 40 samples'), which are not corners."""
    return {where: figures for where, figures in values.items() if not STATISTIC.fullmatch(where)}


def corner_table_md(values, rows, digits=2):
    """Markdown: a line a corner, a column a row; every corner must have every row."""
    lines = ["| Corner | " + " | ".join(rows) + " |", "|---|" + "---|" * len(rows)]
    for corner, figures in corners(values).items():
        missing = [row for row in rows if row not in figures]
        if missing:
            raise DesignError(f"corner {corner} has no figure for {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[row]:.{digits}f}" for row in rows) + " |")
    return "\n".join(lines) + "\n"


def change_table_md(before, after, rows, digits=3):
    """Markdown: a line a corner, each row's figure before, after and after - before, then the largest change."""
    before, after = corners(before), corners(after)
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
