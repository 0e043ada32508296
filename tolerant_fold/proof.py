"""Operating-point proof: each fc_ota device's simulated ID, gm and gds against the sizing's prediction."""

import csv
import io
import re
import socket
import subprocess
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

from . import DesignError, ROOT, benches, kit, netlist, ngspice
from .benches import device_order, op_deck, vector
from .files import number, read_text, write_atomic, write_changed
from .sizes import read_sizes

CELL = "fc_ota"
BENCH = "ota_ac"
CORNERS = ("tt", "ss", "ff")
TEMP_C = 27
PARAMS = {"vdd": 1.8, "cload": 1e-12}
QUANTITIES = {"id": "id_a", "gm": "gm_s", "gds": "gds_s"}  # ngspice instance quantity: predict key
UNITS = {"id": "A", "gm": "S", "gds": "S"}
LABELS = {"id": "ID", "gm": "gm", "gds": "gds"}
INFO_KEYS = ("vgs_v", "vds_v", "vsb_v")
BAR = 0.15                 # on every figure
ROUNDING = 1e-12           # floating-point slack: an error of exactly 15 % passes
MARK_OPEN, MARK_CLOSE = "<!-- proof -->", "<!-- /proof -->"
PENDING_ROW = re.compile(r"^(proof:\S*)(?:\s+(.*\S))?\s*$")


class Row(NamedTuple):
    device: str
    corner: str
    quantity: str
    predicted: float | None   # None: no prediction
    simulated: float
    error_pct: float | None
    ok: bool
    note: str = ""


# ORDER

def corner_order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def row_order(row):
    return device_order(row.device), corner_order(row.corner), list(QUANTITIES).index(row.quantity)


# PREDICTIONS

def read_predictions(path, corners=CORNERS):
    """{device: {"note": str, "corners": {corner: {quantity: value}}}} from sizes.toml's predict tables.

    A corner's table may be missing only where the device says why in predict_note; every value must be a
    number above 0. Anything else stops naming the file and the key."""
    sizes = read_sizes(path)
    found = {}
    for name, device in sizes["device"].items():
        if device.get("cell", "fc_ota") != "fc_ota":
            continue
        where = f"device.{name}"
        note = device.get("predict_note", "")
        if not isinstance(note, str) or ("predict_note" in device and not note.strip()):
            raise DesignError(f"{path}: {where}.predict_note must be a string saying why there is no prediction")
        predict = device.get("predict", {})
        if not isinstance(predict, dict):
            raise DesignError(f"{path}: {where}.predict must be a table of [{where}.predict.CORNER] tables")
        by_corner = {}
        for corner in corners:
            if corner not in predict:
                if note:
                    continue
                raise DesignError(f"{path}: {where}.predict.{corner} is missing and no {where}.predict_note says why")
            if not isinstance(predict[corner], dict):
                raise DesignError(f"{path}: {where}.predict.{corner} must be a table")
            by_corner[corner] = {quantity: number(sizes, f"{where}.predict.{corner}.{key}", path)
                                 for quantity, key in QUANTITIES.items()}
            for key in INFO_KEYS:
                if key in predict[corner]:
                    number(sizes, f"{where}.predict.{corner}.{key}", path, positive=False)
        found[name] = {"kind": device["kind"], "note": note.strip(), "corners": by_corner}
    return found


# SIMULATION

def simulated_point(values, devices, where):
    """{device: {quantity: magnitude}} from ngspice.values(); a quantity not printed stops."""
    point = {}
    for device in devices:
        point[device] = {}
        for quantity in QUANTITIES:
            found = values.get(vector(quantity, device))
            if not found:
                raise DesignError(f"{where}: ngspice printed no {vector(quantity, device)}")
            point[device][quantity] = abs(found[-1])
    return point


def build_deck(sizes_path, out_dir, kinds):
    """fc_ota's netlist, ota_ac and the op deck made from it, in out_dir; returns (cell, deck)."""
    out_dir = Path(out_dir)
    cell = netlist.write(CELL, sizes_path, out_dir)
    bench = benches.write(BENCH, sizes_path, out_dir)
    deck = out_dir / f"{BENCH}_op.sp"
    write_atomic(deck, op_deck(bench.read_text(), kinds, tuple(QUANTITIES)))
    return cell, deck


def simulate_corners(sizes_path, out_dir, kinds, corners=CORNERS, kit_name=None):
    """{corner: {device: {quantity: value}}}: one ngspice op a corner in out_dir/CORNER, at most 3 at once."""
    cell, deck = build_deck(sizes_path, out_dir, kinds)

    def one(corner):
        folder = Path(out_dir) / corner
        values = ngspice.simulate(deck, [cell], corner, TEMP_C, PARAMS, folder, kit_name)
        return simulated_point(values, kinds, f"{folder / deck.stem}.log")

    with ThreadPoolExecutor(max_workers=min(3, len(corners))) as pool:
        results = {corner: pool.submit(one, corner) for corner in corners}
        return {corner: future.result() for corner, future in results.items()}


# COMPARISON

def relative_error(simulated, predicted):
    """(simulated - predicted) / predicted."""
    if not predicted > 0:
        raise DesignError(f"a prediction must be above 0, not {predicted}")
    return (simulated - predicted) / predicted


def within_bar(error, bar=BAR):
    """|error| <= bar; exactly at the bar passes."""
    return abs(error) <= bar + ROUNDING


def proof_rows(predictions, simulated):
    """One row a device, corner and quantity, in device, corner, quantity order.

    predictions: read_predictions(); simulated: {corner: {device: {quantity: value}}}."""
    rows = []
    for device in sorted(predictions, key=device_order):
        for corner in sorted(simulated, key=corner_order):
            if device not in simulated[corner]:
                raise DesignError(f"no simulated operating point of {device} at {corner}")
            predicted = predictions[device]["corners"].get(corner)
            for quantity in QUANTITIES:
                value = simulated[corner][device][quantity]
                if predicted is None:
                    rows.append(Row(device, corner, quantity, None, value, None, False,
                                    predictions[device]["note"] or "no prediction"))
                    continue
                error = relative_error(value, predicted[quantity])
                rows.append(Row(device, corner, quantity, predicted[quantity], value, 100 * error, within_bar(error)))
    return rows


def worst_row(rows):
    """The row with the greatest |error|; of equal ones the first in device, corner, quantity order.
    None when no row has a prediction."""
    judged = [row for row in rows if row.error_pct is not None]
    if not judged:
        return None
    return min(judged, key=lambda row: (-abs(row.error_pct), row_order(row)))


def figures_off(rows):
    """The failing rows (more than 15 % off, or no prediction), in device order."""
    return sorted((row for row in rows if not row.ok), key=row_order)


def pct_text(row):
    """Signed error in %, one decimal; more where one decimal would hide which side of the bar it falls."""
    if row.error_pct is None:
        return "no prediction"
    text = f"{row.error_pct:+.1f}"
    if within_bar(float(text) / 100) != row.ok:
        text = f"{row.error_pct:+.3f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def figure_text(row):
    """'+18.2 % (predicted 5.42e-05 S, simulated 6.41e-05 S)' or 'no prediction: NOTE'."""
    unit = UNITS[row.quantity]
    if row.predicted is None:
        return f"no prediction: {row.note} (simulated {row.simulated:.3g} {unit})"
    return f"{pct_text(row)} % (predicted {row.predicted:.3g} {unit}, simulated {row.simulated:.3g} {unit})"


# SIGNOFF/PENDING

def pending_key(row):
    return f"proof:{row.device}:{row.quantity}:{row.corner}"


def read_pending(path):
    """{key: (line number, reason)} of the proof: rows of signoff/pending; a garbled proof: row stops."""
    path = Path(path)
    lines = read_text(path).splitlines()
    rows = {}
    for number_, line in enumerate(lines, 1):
        line = line.strip()
        if not line.startswith("proof:"):
            continue
        match = PENDING_ROW.match(line)
        parts = match[1].split(":") if match else []
        if len(parts) != 4 or not parts[1] or parts[2] not in QUANTITIES or not parts[3] or not match[2]:
            raise DesignError(f"{path}:{number_}: not a row proof:NAME:QUANTITY:CORNER  REASON ({line})")
        if match[1] in rows:
            raise DesignError(f"{path}:{number_}: {match[1]} stands twice (first at line {rows[match[1]][0]})")
        rows[match[1]] = (number_, match[2])
    return rows


def pending_problems(rows, pending):
    """Lines to print: figures off without a pending row (missing), pending rows under which nothing fails
    (stale), and pending rows of a corner this run did not simulate (not checked; undecided, so not a pass)."""
    problems = []
    off = {pending_key(row): row for row in figures_off(rows)}
    for key, row in off.items():
        if key not in pending:
            problems.append(f"missing in signoff/pending: {key}  {figure_text(row)}")
    judged = {pending_key(row): row for row in rows}
    corners = {row.corner for row in rows}
    for key, (line, _) in pending.items():
        if key in off:
            continue
        corner = key.rsplit(":", 1)[1]
        if key in judged:
            problems.append(f"stale in signoff/pending (line {line}): {key}  now {figure_text(judged[key])}; remove it")
        elif corner not in corners:
            problems.append(f"not checked, signoff/pending line {line}: {key}  (corner {corner} not run)")
        else:
            problems.append(f"stale in signoff/pending (line {line}): {key}  (no such device); remove it")
    return problems


# THE RUN'S STAMP, THE CSV AND THE NOTE'S SECTION

def ngspice_version_line():
    """The version line ngspice prints, e.g. 'ngspice-45 : Circuit level simulation program'."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise DesignError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError("ngspice -v did not answer in 60 s") from None
    match = re.search(r"(ngspice-\S+.*?)\s*$", text, re.M)
    if not match:
        raise DesignError("ngspice -v printed no version line")
    return match[1]


def run_stamp(command="tolerant-fold prove", kit_name=None):
    return {"command": command, "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "simulator": ngspice_version_line(), "host": socket.gethostname(), "kit": kit.kit_dir(kit_name).name}


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def proof_csv(rows, stamp, sizes_path):
    """Every row, after '# ' lines naming the run; predicted and error_pct empty where there is no prediction."""
    text = io.StringIO()
    for key, value in {**stamp, "sizes": shown_path(sizes_path), "bar_pct": f"{100 * BAR:g}"}.items():
        text.write(f"# {key}: {value}\n")
    table = csv.writer(text, lineterminator="\n")
    table.writerow(["device", "corner", "quantity", "unit", "predicted", "simulated", "error_pct", "ok", "note"])
    for row in rows:
        table.writerow([row.device, row.corner, row.quantity, UNITS[row.quantity],
                        "" if row.predicted is None else f"{row.predicted:.6g}", f"{row.simulated:.6g}",
                        "" if row.error_pct is None else f"{row.error_pct:.4f}", "true" if row.ok else "false",
                        row.note])
    return text.getvalue()


def section_md(rows, stamp, sizes_path):
    """The note's section, markers excluded."""
    corners = sorted({row.corner for row in rows}, key=corner_order)
    devices = sorted({row.device for row in rows}, key=device_order)
    cell = {(row.device, row.corner, row.quantity): row for row in rows}
    off, worst = figures_off(rows), worst_row(rows)
    passed = sum(row.ok for row in rows)

    def entry(device, corner):
        parts = [cell[device, corner, quantity] for quantity in QUANTITIES]
        if all(row.predicted is None for row in parts):
            return "no prediction"
        return " / ".join(pct_text(row) if row.ok else f"**{pct_text(row)}**" for row in parts)

    lines = [
        "## Operating-point proof", "",
        f"Made by `{stamp['command']}` with {stamp['simulator']} and {stamp['kit']} (the run's date and host are in "
        f"proof.csv): each device's ID, gm and gds from an ngspice `op` in {BENCH}'s bias ({TEMP_C} C, "
        f"VDD {PARAMS['vdd']:g} V, cload {PARAMS['cload'] * 1e12:g} pF) at {', '.join(corners)}, against the "
        f"prediction in {shown_path(sizes_path)} ([device.NAME.predict.CORNER]).", "",
        f"The bar is {100 * BAR:g} %: error = (simulated - predicted) / predicted, and a figure passes when "
        f"\\|error\\| <= {100 * BAR:g} %. Errors in %, ID / gm / gds, bold where off; a device without a "
        "prediction fails.", "",
        "| Device | " + " | ".join(f"{corner}: ID / gm / gds (%)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
        *[f"| {device} | " + " | ".join(entry(device, corner) for corner in corners) + " |" for device in devices],
        "",
        f"Worst figure: {worst.device} {LABELS[worst.quantity]} at {worst.corner}, {figure_text(worst)}."
        if worst else "Worst figure: none, no device has a prediction.",
        f"{passed} of {len(rows)} figures within {100 * BAR:g} %.", "",
    ]
    if off:
        lines += [f"Figures more than {100 * BAR:g} % off or without a prediction, each a row "
                  "`proof:NAME:QUANTITY:CORNER` of signoff/pending:", ""]
        lines += [f"- {row.device} {LABELS[row.quantity]} {row.corner}: {figure_text(row)}"
                  for row in off if row.predicted is not None]
        for device in sorted({row.device for row in off if row.predicted is None}, key=device_order):
            missing = [row for row in off if row.device == device and row.predicted is None]
            corners_off = sorted({row.corner for row in missing}, key=corner_order)
            lines.append(f"- {device}: no prediction at {', '.join(corners_off)} ({missing[0].note})")
    else:
        lines.append(f"Figures more than {100 * BAR:g} % off: none.")
    return "\n".join(lines) + "\n"


def replace_section(text, section, path="the note"):
    """text with what stands between the marker lines replaced by section; the markers and section appended
    at the end when neither marker is there. One marker alone, or either twice, stops."""
    lines = text.split("\n")
    opens = [k for k, line in enumerate(lines) if line.strip() == MARK_OPEN]
    closes = [k for k, line in enumerate(lines) if line.strip() == MARK_CLOSE]
    if not opens and not closes:
        head = text if not text or text.endswith("\n") else text + "\n"
        return head + ("\n" if head.strip() else "") + f"{MARK_OPEN}\n{section}{MARK_CLOSE}\n"
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise DesignError(f"{path}: needs one line {MARK_OPEN} and, after it, one line {MARK_CLOSE}")
    return "\n".join(lines[:opens[0] + 1]) + "\n" + section + "\n".join(lines[closes[0]:])


def write_section(doc_path, section):
    """The note with its section replaced; a note that would not change is left alone. True when written."""
    doc_path = Path(doc_path)
    return write_changed(doc_path, replace_section(read_text(doc_path), section, doc_path))


# THE VERB

def prove(sizes_path, out_dir, pending_path, doc_path, corners=CORNERS, kit_name=None, command="tolerant-fold prove"):
    """Simulate, compare, write OUT/gmid/proof.csv and the note's section; returns (rows, pending problems).

    The inputs that can stop the run (sizes, pending, the note's markers) are read before any simulation."""
    out_dir = Path(out_dir)
    predictions = read_predictions(sizes_path, corners)
    pending = read_pending(pending_path)
    if not Path(doc_path).is_file():
        raise DesignError(f"{doc_path}: file not found")
    replace_section(Path(doc_path).read_text(), "", doc_path)
    stamp = run_stamp(command, kit_name)
    kinds = {device: found["kind"] for device, found in predictions.items()}
    simulated = simulate_corners(sizes_path, out_dir / "proof", kinds, corners, kit_name)
    rows = proof_rows(predictions, simulated)
    write_atomic(out_dir / "gmid/proof.csv", proof_csv(rows, stamp, sizes_path))
    write_section(doc_path, section_md(rows, stamp, sizes_path))
    return rows, pending_problems(rows, pending)
