"""Benches: templates/benches/BENCH.sp.j2 with design/sizes.toml, rendered to build/benches/BENCH.sp."""

from pathlib import Path

import jinja2

from . import DesignError, ROOT, frames, netlist
from .files import write_atomic
from .sizing.write import read_sizes

TRANSISTORS = tuple(netlist.MODELS.values())


def environment(template_dir=None):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(template_dir or ROOT / "templates/benches"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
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
    sizes = read_sizes(sizes_path)
    try:
        template = environment().get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise DesignError(f"no template templates/benches/{bench}.sp.j2") from None
    cells = {}

    def stress(cell, instance, outer):
        if cell not in cells:
            cells[cell] = netlist.render(cell, sizes_path)
        return stress_terms(cells[cell], cell, instance, outer.split())

    return template.render(ota=sizes["ota"], sizes=sizes, stress=stress, **settings)


def write(bench, sizes_path, out_dir):
    path = Path(out_dir) / f"{bench}.sp"
    write_atomic(path, render(bench, sizes_path))
    return path


def names():
    return sorted(path.name.removesuffix(".sp.j2") for path in (ROOT / "templates/benches").glob("*.sp.j2"))
