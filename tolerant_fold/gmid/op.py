"""Devices' operating points straight from ngspice: the second simulation a table lookup is checked against."""

from .. import DesignError, ngspice
from ..netlist import device_line
from . import DEVICES, bins, environment
from .sweep import SIGN

NAMES = {"id": "id_a", "id_terminal": "id_terminal_a", "gm": "gm_s", "gds": "gds_s", "vth": "vth_v",
         "vdsat": "vdsat_v", "cgg": "cgg_intrinsic_f"}


def render(device, process, temp_c, points, kit_name=None):
    """points: [{l_um, w_um, vgs_v, vds_v, vsb_v[, nf]}], biases as magnitudes."""
    if device not in DEVICES:
        raise DesignError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    rows = []
    for k, point in enumerate(points):
        nf = point.get("nf", 1)
        bins.check_inside(device, point["l_um"], point["w_um"] / nf, kit_name)
        line = device_line(f"dut{k}", f"d{k} g{k} 0 b{k}",
                           {"kind": device, "w_um": point["w_um"], "l_um": point["l_um"], "nf": nf})
        rows.append({**point, "line": line})
    return environment().get_template("op.sp.j2").render(
        model=DEVICES[device], process=process, temp_c=temp_c, sign=SIGN[device], points=rows,
        header=ngspice.header(process, temp_c, {}, kit_name).rstrip("\n"))


def operating_points(device, process, temp_c, points, folder, kit_name=None):
    """[{id_a, id_terminal_a, gm_s, gds_s, vth_v, vdsat_v, cgg_intrinsic_f}] a point, from one ngspice op."""
    printed = ngspice.values(ngspice.run(render(device, process, temp_c, points, kit_name), folder, "op"))
    found = []
    for k in range(len(points)):
        missing = [name for name in NAMES if f"op_{name}_{k}" not in printed]
        if missing:
            raise DesignError(f"{folder}: ngspice printed no op_{missing[0]}_{k}")
        found.append({unit: printed[f"op_{name}_{k}"][-1] for name, unit in NAMES.items()})
    return found
