"""Benches: templates/benches/BENCH.sp.j2 with design/sizes.toml, rendered to build/benches/BENCH.sp."""

import re
from pathlib import Path

import jinja2

from . import DesignError, ROOT, files, frames, netlist
from .sizes import Table, missing, named, read_sizes

TRANSISTORS = tuple(netlist.MODELS.values())


def environment(template_dir=None):
    env = netlist.environment(template_dir or ROOT / "templates/benches")
    env.globals |= {"frames": frames, "schedule": frames.schedule}
    return env


def transistors(cell_text, cell):
    """(subckt ports, [(instance, drain, gate, source)]) of the kit transistors in a cell's netlist."""
    ports, found = None, []
    for line in cell_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = words[2:]
        elif words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in TRANSISTORS:
            found.append((words[0][1:], words[1], words[2], words[3]))
    if ports is None or not found:
        raise DesignError(f"no transistors of .subckt {cell} in its netlist")
    return ports, found


def stress_terms(cell_text, cell, instance, outer):
    """Per transistor of one instance: its name and the three voltage differences (gate-source, gate-drain,
    drain-source) as ngspice expressions, the instance's ports joined to the bench's nodes in outer."""
    ports, found = transistors(cell_text, cell)
    if len(outer) != len(ports):
        raise DesignError(f"{instance}: {len(outer)} nodes for the {len(ports)} ports of {cell}")
    joined = dict(zip(ports, outer))

    def node(name):
        outside = joined.get(name, f"{instance}.{name}")
        return "0" if outside == "0" else f"v({outside})"

    return [(name.lower(), [f"{node(g)} - {node(s)}", f"{node(g)} - {node(d)}", f"{node(d)} - {node(s)}"])
            for name, d, g, s in found]


def render(bench, sizes_path, **settings):
    """settings (step_ps, method, reltol, cold, startup_track_ns) override a template's defaults, for studies."""
    sizes = named(read_sizes(sizes_path))
    shown = f"templates/benches/{bench}.sp.j2"
    try:
        template = environment().get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise DesignError(f"no template {shown}") from None
    cells = {}

    def stress(cell, instance, outer):
        if cell not in cells:
            cells[cell] = netlist.render(cell, sizes_path)
        return stress_terms(cells[cell], cell, instance, outer.split())

    def number(key):
        """A dotted key's value; a missing table or key stops as a missing size does, a garbled one by name."""
        table = sizes
        for part in key.split("."):
            if not isinstance(table, Table):
                break
            if part not in table:
                raise netlist.Absent(missing(table, part))
            table = table[part]
        return files.number(sizes, key, sizes_path)

    return netlist.fill(template, shown, sizes_path, ota=sizes["ota"], sizes=sizes, stress=stress, number=number,
                        **settings)


def write(bench, sizes_path, out_dir):
    return write_all([bench], sizes_path, out_dir)[0]


def write_all(benches, sizes_path, out_dir):
    """Every bench rendered before any file is written: a stop leaves the decks as they were."""
    return files.write_all({Path(out_dir) / f"{bench}.sp": render(bench, sizes_path) for bench in benches})


def names():
    return sorted(path.name.removesuffix(".sp.j2") for path in (ROOT / "templates/benches").glob("*.sp.j2"))


# OPERATING-POINT DECKS

def device_order(name):
    """Sort key: M0..M10, then MB0..MB6 (letters, then the number), then any other name."""
    match = re.fullmatch(r"([A-Za-z]+)(\d+)", name)
    return (match[1].upper(), int(match[2]), "") if match else ("~", 0, name)


def vector(quantity, device):
    """The name a device's quantity is printed under: gm_m3, gds_mb4."""
    return f"{quantity}_{device.lower()}"


def op_control(kinds, quantities=("id", "gm", "gds")):
    """ngspice control lines: an operating point, then each device's quantities printed as name = value.

    kinds: {device: "nfet" | "pfet"}. The cell's instance XNAME is flattened by ngspice to
    m.xdut.xNAME.msky130_fd_pr__KIND_01v8 (lower case)."""
    lines = ["op"]
    for device in sorted(kinds, key=device_order):
        instance = f"@m.xdut.x{device.lower()}.m{netlist.MODELS[kinds[device]]}"
        for quantity in quantities:
            lines.append(f"let {vector(quantity, device)} = {instance}[{quantity}]")
        lines.append("print " + " ".join(vector(quantity, device) for quantity in quantities))
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def op_deck(bench_text, kinds, quantities=("id", "gm", "gds")):
    """The bench with its one .control ... .endc block replaced by op_control(kinds, quantities)."""
    text, count = re.subn(r"^\.control\n.*?^\.endc\n", lambda _: op_control(kinds, quantities), bench_text,
                          flags=re.S | re.M)
    if count != 1:
        raise DesignError("the bench has no single .control ... .endc block to replace")
    return text
