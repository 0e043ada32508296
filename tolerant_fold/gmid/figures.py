"""The figures of doc/gmid.md: gm/ID against ID/W, and gm/gds and fT against gm/ID, at tt, 27 C."""

from pathlib import Path

from ..files import write_atomic
from . import plot
from .lookup import open_table
from .sweep import run_stamp

L_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
VDS_V = 0.9
VSB_V = 0.0
PROCESS, TEMP_C = "tt", 27


def device_figure(lookup, stamp):
    """Three panels of one device; the caption names the table's run and the run that drew the figure."""
    device, meta = lookup.device, lookup.table.meta
    p1 = plot.Panel("gm/ID against ID/W", "ID/W (A/um)", "gm/ID (1/V)", x_log=True, x_range=(1e-10, 1e-3),
                    y_range=(0, 30))
    p2 = plot.Panel("intrinsic gain", "gm/ID (1/V)", "gm/gds", x_range=(0, 30), y_log=True, y_range=(1, 1e4))
    p3 = plot.Panel("transit frequency", "gm/ID (1/V)", "fT (Hz)", x_range=(0, 30), y_log=True, y_range=(1e7, 1e11))
    for l_um in L_UM:
        curves = {name: lookup.vgs_curve(name, l_um, VDS_V, VSB_V)[1] for name in ("id_w_a_um", "gm_id_per_v", "gm_gds", "ft_hz")}
        label = f"L {l_um:g} um"
        p1.add(label, curves["id_w_a_um"], curves["gm_id_per_v"])
        p2.add(label, curves["gm_id_per_v"], curves["gm_gds"])
        p3.add(label, curves["gm_id_per_v"], curves["ft_hz"])
    grid = lookup.table.grid
    magnitudes = ", magnitudes" if device == "pfet" else ""
    title = (f"{meta['model']} at {PROCESS}, {TEMP_C} C: W {grid.w_um:g} um, nf {grid.nf}, "
             f"|VDS| {VDS_V:g} V, |VSB| {VSB_V:g} V{magnitudes}")
    table_run = meta.get("run", {})
    caption = [f"Table {lookup.table.path.name}: made by `{table_run.get('command', '?')}` on {table_run.get('date', '?')}, "
               f"{table_run.get('machine', '?')}, {table_run.get('simulator', '?')}, kit {meta.get('kit', '?')}.",
               f"Figure: drawn by `{stamp['command']}` (tolerant_fold/gmid/figures.py, plain-Python SVG) on {stamp['date']}; "
               f"curves from the table's lookup (pchip) over its VGS grid.",
               "fT = gm / (2 pi Cgg), Cgg the instance's intrinsic cgg plus overlap and fringe from a 1 MHz AC run."]
    return plot.figure([p1, p2, p3], title, caption)


def write(tables_dir, img_dir, stamp=None):
    """doc/img/gmid_DEVICE_tt_27.svg for nfet and pfet from the tables in tables_dir; returns the paths."""
    stamp = stamp or run_stamp()
    paths = []
    for device in ("nfet", "pfet"):
        lookup = open_table(tables_dir, device, PROCESS, TEMP_C)
        path = Path(img_dir) / f"gmid_{device}_{PROCESS}_{TEMP_C}.svg"
        write_atomic(path, device_figure(lookup, stamp))
        paths.append(path)
    return paths
