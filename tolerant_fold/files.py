"""Whole-file writes: a reader never sees half a file, and a crash leaves the old file or none."""

import os
import tempfile
import tomllib
from pathlib import Path

from . import DesignError


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder and one rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)  # mkstemp makes 0600; a built file is as readable as any other
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_all(texts):
    """{path: text} written whole, once every text exists; returns the paths."""
    for path, text in texts.items():
        write_atomic(path, text)
    return list(texts)


def write_changed(path, text):
    """write_atomic, unless the file holds text already; True when the file was written.

    A committed file that would not change is left alone, so that a build keeps its date and the tree clean."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    write_atomic(path, text)
    return True


def read_text(path, missing="file not found"):
    """A text file's contents; a missing or unreadable file stops naming it (missing: what to say when absent)."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: unreadable ({error})") from None


def read_toml(path):
    """A TOML file as a dict; a missing or garbled file stops with its path named."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def number(table, key, path, positive=True):
    """table[key] as a float; stops naming the file and key where it is missing or not a number."""
    section, _, name = key.rpartition(".")
    where = table
    for part in filter(None, section.split(".")):
        where = where.get(part) if isinstance(where, dict) else None
    value = where.get(name) if isinstance(where, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {key} is missing or not a number")
    if positive and not value > 0:
        raise DesignError(f"{path}: {key} must be above 0, not {value}")
    return float(value)
