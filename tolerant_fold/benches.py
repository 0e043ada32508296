"""Benches: templates/benches/BENCH.sp.j2 with design/sizes.toml, rendered to build/benches/BENCH.sp."""

from pathlib import Path

import jinja2

from . import DesignError, ROOT
from .files import write_atomic
from .sizing.write import read_sizes


def environment(template_dir=None):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(template_dir or ROOT / "templates/benches"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(bench, sizes_path, **settings):
    """settings (step_ps, method, reltol, cold, startup_track_ns) override a template's defaults, for studies."""
    sizes = read_sizes(sizes_path)
    try:
        template = environment().get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise DesignError(f"no template templates/benches/{bench}.sp.j2") from None
    return template.render(ota=sizes["ota"], **settings)


def write(bench, sizes_path, out_dir):
    path = Path(out_dir) / f"{bench}.sp"
    write_atomic(path, render(bench, sizes_path))
    return path


def names():
    return sorted(path.name.removesuffix(".sp.j2") for path in (ROOT / "templates/benches").glob("*.sp.j2"))
