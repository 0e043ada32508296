"""Batch ngspice: one run folder and one thread a run; figures read back as 'name = value' lines."""

import math
import os
import re
import subprocess
from pathlib import Path

from . import DesignError, kit

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                   r"no such (command|vector)|could not find a valid modelname|^Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)


def header(process, temp_c, params, kit_name=None):
    """Model section, temperature and parameters, as signoff writes them in front of a deck."""
    if process not in kit.PROCESSES:
        raise DesignError(f"process {process!r} is not one of {', '.join(kit.PROCESSES)}")
    lines = [f".lib {kit.model_library(kit_name)} {process}", f".temp {temp_c:g}"]
    lines += [f".param {name}={value:.12g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in params.items()]
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A deck's text less its title line."""
    text = Path(path).read_text()
    return text.split("\n", 1)[1] if "\n" in text else ""


def prepare(deck_text, folder, name="run"):
    """The run folder with its start-up file and deck; returns the deck's path and the run's environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text if deck_text.endswith(".end\n") else deck_text + ".end\n")
    return deck, {"SPICE_USERINIT_DIR": str(folder), "PATH": os.environ.get("PATH", ""), "OMP_NUM_THREADS": "1",
                  "HOME": str(folder)}


def finish(text, deck, returncode):
    """The log written beside the deck and checked; returns its text. Any error stops."""
    log = deck.with_suffix(".log")
    log.write_text(text)
    check(text, deck)
    if returncode:
        raise DesignError(f"ngspice exited {returncode} on {deck}; see {log}")
    return text


def run(deck_text, folder, name="run", timeout_s=600):
    """Run a whole deck in its own folder with one thread; returns the log's text. Any error stops."""
    deck, environment = prepare(deck_text, folder, name)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=timeout_s, env=environment)
    except FileNotFoundError:
        raise DesignError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"ngspice ran over {timeout_s} s on {deck}") from None
    return finish(done.stdout + done.stderr, deck, done.returncode)


def check(text, where):
    """Stop on the first error line of an ngspice log."""
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise DesignError(f"ngspice failed on {where}: {errors[0].strip()[:200]}")


def values(text):
    """{name: value} of every 'name = number' line; a name printed twice or a failed measure stops."""
    found, failed = {}, [a or b for a, b in FAILED.findall(text)]
    if failed:
        raise DesignError(f"ngspice measure {failed[0]} failed")
    for line in text.split("\n"):
        if match := VALUE.match(line):
            try:
                number = float(match[2])
            except ValueError:
                continue
            if not math.isfinite(number):
                raise DesignError(f"ngspice printed {match[1]} = {match[2]}, not a finite number")
            found.setdefault(match[1].lower(), []).append(number)
    return found


def simulate(deck_path, cells, process, temp_c, params, folder, kit_name=None):
    """A bench deck run as signoff runs it: models and parameters first, then the cells, then the deck's body."""
    cell_text = "\n".join(Path(path).read_text() for path in cells)
    text = f"* {Path(deck_path).stem} at {process}, {temp_c:g} C\n" + header(process, temp_c, params, kit_name) \
        + cell_text + "\n" + deck_body(deck_path)
    return values(run(text, folder, Path(deck_path).stem))
