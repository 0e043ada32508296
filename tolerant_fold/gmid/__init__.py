"""gm/ID engine: tables of the kit's 1.8 V nfet and pfet, lookups into them, and Vth mismatch."""

import jinja2

from .. import ROOT

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 85)


def table_name(device, process, temp_c):
    """nfet_tt_27, pfet_ss_m40: the stem of a table's file."""
    temp = f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"
    return f"{device}_{process}_{temp}"


def environment():
    """The Jinja2 environment of templates/gmid."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates/gmid"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
