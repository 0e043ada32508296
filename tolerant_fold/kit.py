"""The process kit under $PDK_ROOT: where its models, Magic set-up and KLayout decks lie."""

import os
from pathlib import Path

from . import DesignError

DEFAULT_KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DesignError("PDK_ROOT is not set: point it at the folder that holds the kit (sky130A)")
    if not Path(root).is_dir():
        raise DesignError(f"PDK_ROOT={root} is not a folder")
    return Path(root)


def kit_dir(kit=None):
    """The kit's folder; any name other than a sky130 kit present under $PDK_ROOT stops."""
    kit = kit or DEFAULT_KIT
    folder = pdk_root() / kit
    if not kit.startswith("sky130"):
        raise DesignError(f"kit {kit!r} is not a sky130 kit")
    if not (folder / "libs.tech").is_dir():
        raise DesignError(f"kit {kit!r} not found: PDK_ROOT={pdk_root()} holds no {kit}/libs.tech")
    return folder


def model_library(kit=None):
    """The combined SPICE model library, which ngspice loads several times faster than libs.tech/ngspice's."""
    path = kit_dir(kit) / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise DesignError(f"{path}: the kit's combined model library is missing")
    return path


def magicrc(kit=None):
    name = kit or DEFAULT_KIT
    path = kit_dir(kit) / f"libs.tech/magic/{name}.magicrc"
    if not path.is_file():
        raise DesignError(f"{path}: the kit's Magic start-up file is missing")
    return path
