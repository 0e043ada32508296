"""Cell schematics: templates/cells/CELL.spice.j2 with design/sizes.toml, rendered to build/netlist/CELL.spice."""

from pathlib import Path

import jinja2

from . import DesignError, ROOT, files
from .sizes import Table, missing, named, read_sizes

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CAPS = {"mim": "sky130_fd_pr__cap_mim_m3_1"}
RESISTORS = {"xhigh_po_0p35": "sky130_fd_pr__res_xhigh_po_0p35"}
DIFFUSION_UM = 0.29  # source/drain extent used for the junction estimates of the schematic (as xschem's sky130 symbols)


def device_line(name, nodes, device):
    """One kit transistor, W the total width over nf fingers, with junction areas as a finger layout gives them."""
    w, l, nf = device["w_um"], device["l_um"], device["nf"]
    wf = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (f"X{name} {nodes} {MODELS[device['kind']]} W={w:.6g} L={l:.6g} nf={nf} "
            f"ad={drains * wf * DIFFUSION_UM:.6g} as={sources * wf * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (wf + DIFFUSION_UM):.6g} ps={2 * sources * (wf + DIFFUSION_UM):.6g} "
            f"nrd={DIFFUSION_UM / w:.6g} nrs={DIFFUSION_UM / w:.6g} sa=0 sb=0 sd=0 mult=1 m=1")


def cap_line(name, nodes, cap):
    """A MIM capacitor, top plate (c0) first. The kit's model ignores mult (it scales only the mismatch), so a
    capacitor of several units is drawn as several instances."""
    return f"X{name} {nodes} {CAPS[cap['kind']]} w={cap['w_um']:.6g} l={cap['l_um']:.6g} mult=1"


def res_line(name, nodes, res):
    """A poly resistor of the kit's fixed width; nodes are r0 r1 and the substrate."""
    return f"X{name} {nodes} {RESISTORS[res['kind']]} l={res['l_um']:.6g} mult=1"


class Absent(jinja2.UndefinedError):
    """A table or key of sizes.toml that a template asks for and the file lacks."""


class Unsized(jinja2.StrictUndefined):
    """StrictUndefined that names what a template missed in sizes.toml as the file would show it."""

    __slots__ = ()

    def __init__(self, hint=None, obj=jinja2.utils.missing, name=None, exc=jinja2.UndefinedError):
        if hint is None and isinstance(obj, Table):
            hint, exc = missing(obj, name), Absent
        super().__init__(hint, obj, name, exc)


def environment(template_dir):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(template_dir), undefined=Unsized,
                              keep_trailing_newline=True)


def fill(template, shown, sizes_path, **context):
    """template.render(**context); what the template misses stops in one line naming the file and template."""
    try:
        return template.render(**context)
    except Absent as absent:
        raise DesignError(f"{sizes_path}: no {absent}, which {shown} uses") from None
    except jinja2.UndefinedError as error:
        raise DesignError(f"{shown}: {error}") from None


def render(cell, sizes_path, template_dir=None):
    sizes = named(read_sizes(sizes_path))
    shown = f"templates/cells/{cell}.spice.j2"

    def element(table, line):
        def write(name, nodes, instance=None):
            if name not in sizes.get(table, {}):
                raise DesignError(f"{sizes_path}: no [{table}.{name}], which {shown} uses")
            return line(instance or name, nodes, sizes[table][name])
        return write

    try:
        template = environment(template_dir or ROOT / "templates/cells").get_template(f"{cell}.spice.j2")
    except jinja2.TemplateNotFound:
        raise DesignError(f"no template {shown}") from None
    return fill(template, shown, sizes_path, device=element("device", device_line), cap=element("cap", cap_line),
                res=element("res", res_line), ota=sizes["ota"], sizes=sizes)


def write(cell, sizes_path, out_dir):
    return write_all([cell], sizes_path, out_dir)[0]


def write_all(cells, sizes_path, out_dir):
    """Every cell rendered before any file is written: a stop leaves the netlists as they were."""
    return files.write_all({Path(out_dir) / f"{cell}.spice": render(cell, sizes_path) for cell in cells})
