"""tolerant-fold: a switched-capacitor front end on SKY130, from gm/ID equations to a signed-off layout."""

from pathlib import Path


def tree_root(start):
    """The nearest folder at or above start whose pyproject.toml is tolerant-fold's, or None."""
    for folder in (start, *start.parents):
        project = folder / "pyproject.toml"
        if project.is_file() and 'name = "tolerant-fold"' in project.read_text(errors="replace"):
            return folder
    return None


# Default paths follow the working tree the command runs in, not the clone an editable install points at.
PACKAGE_ROOT = Path(__file__).resolve().parent.parent
TREE = tree_root(Path.cwd().resolve())
ROOT = TREE or PACKAGE_ROOT


class DesignError(Exception):
    """A stop with a clear message: a missing kit, a garbled input file, a failed simulation."""
