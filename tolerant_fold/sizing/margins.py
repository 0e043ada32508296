"""fc_ota's operating point planned from the gm/ID tables, and each device's Vds - Vdsat over the corners."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from .. import DesignError
from ..files import read_toml
from ..gmid import PROCESSES, TEMPS_C

PASSES = 6             # fixed count of passes over the nodes that depend on each other
DIODE_PASSES = 6
HALF = ("M0", "M1", "M3", "M5", "M7", "M9", "MB0", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8")
TRIODE = ("MB7", "MB8")   # level shifts: in triode by design, so their margin is printed and not judged
TWIN = {"M1": "M2", "M3": "M4", "M5": "M6", "M7": "M8", "M9": "M10"}
HALF_OF = {twin: name for name, twin in TWIN.items()}


class Condition(NamedTuple):
    name: str
    process: str
    temp_c: int
    vdd_v: float


class Margin(NamedTuple):
    device: str
    margin_v: float       # Vds - Vdsat (magnitudes)
    condition: str
    vout_v: float
    vx_v: float


def table_corner(process, temp_c):
    return f"{process}_{'m' + str(-temp_c) if temp_c < 0 else temp_c}"


def conditions(limits_path):
    """The specification's corners, each with the tables that plan it."""
    table = read_toml(limits_path)
    found = []
    for corner in table.get("corner", []):
        try:
            name, process, vdd, temp = corner["name"], corner["process"], float(corner["vdd"]), int(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise DesignError(f"{limits_path}: a [[corner]] without name, process, vdd and temp") from None
        if process not in PROCESSES:
            raise DesignError(f"{limits_path}: corner {name}: process {process!r} has no gm/ID tables")
        if temp not in TEMPS_C:
            raise DesignError(f"{limits_path}: corner {name}: no gm/ID tables at {temp} C")
        found.append(Condition(name, process, temp, vdd))
    if not found:
        raise DesignError(f"{limits_path}: no [[corner]]")
    return found


def on_grid(lookup, vds_v, vsb_v):
    """VDS and VSB clipped into the table's sweep; a node a few mV outside it takes the edge's figures."""
    grid = lookup.table.grid
    return (min(max(vds_v, grid.vds_v[0]), grid.vds_v[-1]), min(max(vsb_v, grid.vsb_v[0]), grid.vsb_v[-1]))


def vgs_at(lookup, name, target, l_um, vds_v, vsb_v):
    """|VGS| at which a quantity that rises with VGS (ID/W, Vdsat) reaches target, on the table's VGS grid."""
    vds_v, vsb_v = on_grid(lookup, vds_v, vsb_v)
    vgs, curve = lookup.vgs_curve(name, l_um, vds_v, vsb_v)
    top = int(np.argmax(curve))
    start = int(np.argmin(curve[:top + 1])) if top else 0
    vgs, curve = vgs[start:top + 1], curve[start:top + 1]
    if not curve[0] <= target <= curve[-1]:
        raise DesignError(f"{name} = {target:.4g} lies outside {curve[0]:.4g} to {curve[-1]:.4g} in "
                          f"{lookup.table.path} at L = {l_um:g} um, |VDS| = {vds_v:g} V, |VSB| = {vsb_v:g} V")
    if name == "id_w_a_um":
        return float(np.interp(math.log(target), np.log(curve), vgs))
    return float(np.interp(target, curve, vgs))


def vgs_for(lookup, device, id_a, vds_v, vsb_v):
    """|VGS| at which the device carries id_a at this |VDS| and |VSB|."""
    return vgs_at(lookup, "id_w_a_um", id_a / device.w_um, device.l_um, vds_v, vsb_v)


def diode_vgs(lookup, device, id_a, vsb_v=0.0, passes=DIODE_PASSES):
    vgs = 1.0
    for _ in range(passes):
        vgs = vgs_for(lookup, device, id_a, vgs, vsb_v)
    return vgs


def mirrored(lookup, device, vgs_v, vds_v, vds_reference_v):
    """Output over reference current of a mirror of equal units, from the table's ID at both drain voltages."""
    out = lookup.value("id_w_a_um", device.l_um, vgs_v, *on_grid(lookup, vds_v, 0.0))
    reference = lookup.value("id_w_a_um", device.l_um, vgs_v, *on_grid(lookup, vds_reference_v, 0.0))
    return out / reference


def figures(lookup, device, vgs_v, vds_v, vsb_v, margin_only=False):
    """ID, gm, gds, Vdsat and the margin Vds - Vdsat of a device at a bias (or the margin alone)."""
    vds_grid, vsb_grid = on_grid(lookup, vds_v, vsb_v)
    if margin_only:
        return {"margin_v": vds_v - lookup.value("vdsat_v", device.l_um, vgs_v, vds_grid, vsb_grid)}
    v = lookup.values(device.l_um, vgs_v, vds_grid, vsb_grid)
    id_a = v["id_w_a_um"] * device.w_um
    gm = v["gm_id_per_v"] * id_a
    return {"id_a": id_a, "gm_s": gm, "gds_s": gm / v["gm_gds"], "gm_id_per_v": v["gm_id_per_v"],
            "vdsat_v": v["vdsat_v"], "vth_v": v["vth_v"], "cgg_f": v["cgg_w_f_um"] * device.w_um,
            "vgs_v": vgs_v, "vds_v": vds_v, "vsb_v": vsb_v, "margin_v": vds_v - v["vdsat_v"]}


def level_shift(lookup, replica, shift, id_a):
    """|VDS| of a triode level-shift device under a diode replica, their gates tied (the replica's drain): the
    shift at which the shift device carries id_a, with the replica's body effect; brentq, a bounded count."""
    top_vgs = lookup.table.grid.vgs_v[-1]

    def current(vds_v):
        vgs = vds_v + diode_vgs(lookup, replica, id_a, vds_v, passes=2)
        if vgs > top_vgs:  # past the sweep, and far more than enough
            return 10 * id_a
        return lookup.value("id_w_a_um", shift.l_um, vgs, *on_grid(lookup, vds_v, 0.0)) * shift.w_um

    low, high = SHIFT_RANGE_V
    if not current(low) < id_a < current(high):
        raise DesignError(f"{shift.name}: no level shift from {low:g} to {high:g} V carries {id_a * 1e6:.1f} uA "
                          f"in {lookup.table.path}")
    return float(brentq(lambda vds_v: current(vds_v) / id_a - 1, low, high, xtol=1e-5, maxiter=SHIFT_STEPS))


SHIFT_RANGE_V = (0.05, 0.9)
SHIFT_STEPS = 40      # brentq's iteration limit


def bias(n, p, d, design, vdd_v, sides=("top", "bottom")):
    """The bias voltages at one supply: vbn, vbp, and the cascode biases from their replica stacks (of the
    sides named; the other's stand at nan)."""
    ib = design["ibias_a"]
    vbn = diode_vgs(n, d["MB0"], ib)
    sg2 = diode_vgs(p, d["MB2"], ib)

    # vbpc: MB7 (triode) under MB4, a replica of M5, sunk by MB3; vbnc: MB5 into MB6, a replica of M7, over MB8
    i4 = design.get("n4", 0) * ib
    i6 = design.get("n6", 0) * ib
    nan = math.nan
    sd7 = sg4 = vbpc = ds8 = gs6 = vbnc = nan
    for again in (True, False) if "top" in sides else ():
        sd7 = level_shift(p, d["MB4"], d["MB7"], i4)
        sg4 = diode_vgs(p, d["MB4"], i4, sd7)
        vbpc = vdd_v - sd7 - sg4
        if again:
            i4 = design["n4"] * ib * mirrored(n, d["MB3"], vbn, vbpc, vbn)
    for again in (True, False) if "bottom" in sides else ():
        ds8 = level_shift(n, d["MB6"], d["MB8"], i6)
        gs6 = diode_vgs(n, d["MB6"], i6, ds8)
        vbnc = ds8 + gs6
        if again:
            i6 = design["n6"] * ib * mirrored(p, d["MB5"], sg2, vdd_v - vbnc, sg2)
    return {"vdd": vdd_v, "vbn": vbn, "sg2": sg2, "vbp": vdd_v - sg2, "vbpc": vbpc, "pshift": vdd_v - sd7,
            "vbnc": vbnc, "nshift": ds8, "sg4": sg4, "gs6": gs6, "sd7": sd7, "ds8": ds8, "i4": i4, "i6": i6}


def operating_point(n, p, d, design, vdd_v, vout_v, vx_v, biased=None, named=HALF, margin_only=False):
    """Every node of one half of fc_ota at one output voltage, and each half-circuit device's figures.

    d: {name: Device}; design: ibias_a and the whole multiples of it (n_tail, n3, n4, n6) that M0, M3, the vbpc
    branch and the vbnc branch carry. Mirrors follow the table's ID at their own drain voltage."""
    look = {"nfet": n, "pfet": p}
    ib = design["ibias_a"]
    b = biased or bias(n, p, d, design, vdd_v)
    vbn, sg2, vbpc, vbnc = b["vbn"], b["sg2"], b["vbpc"], b["vbnc"]

    def vgs(name, id_a, vds_v, vsb_v):
        return vgs_for(look[d[name].kind], d[name], id_a, vds_v, vsb_v)

    # folding node, cascode source and tail, which depend on each other through the branch currents
    top, bottom = not math.isnan(vbpc), not math.isnan(vbnc)
    fn, sn, tail = vdd_v - 0.25, 0.3, 0.3
    for _ in range(PASSES):
        i3 = design["n3"] * ib * mirrored(p, d["MB2"], sg2, vdd_v - fn, sg2)
        itail = design["n_tail"] * ib * mirrored(n, d["MB0"], vbn, tail, vbn)
        i1, icasc = itail / 2, i3 - itail / 2
        if icasc <= 0:
            raise DesignError(f"no cascode current: I3 {i3 * 1e6:.1f} uA against I1 {i1 * 1e6:.1f} uA")
        if top:
            fn = vbpc + vgs("M5", icasc, fn - vout_v, vdd_v - fn)
        if bottom:
            sn = vbnc - vgs("M7", icasc, vout_v - sn, sn)
        tail = vx_v - vgs("M1", i1, fn - tail, tail)
    vgs9 = vgs("M9", icasc, sn, 0.0) if bottom else math.nan

    at = {  # name: (|VGS|, |VDS|, |VSB|)
        "M0": (vbn, tail, 0.0), "M1": (vx_v - tail, fn - tail, tail), "M3": (sg2, vdd_v - fn, 0.0),
        "M5": (fn - vbpc, fn - vout_v, vdd_v - fn), "M7": (vbnc - sn, vout_v - sn, sn), "M9": (vgs9, sn, 0.0),
        "MB0": (vbn, vbn, 0.0), "MB1": (vbn, b["vbp"], 0.0), "MB2": (sg2, sg2, 0.0), "MB3": (vbn, vbpc, 0.0),
        "MB4": (b["sg4"], b["sg4"], b["sd7"]), "MB5": (sg2, vdd_v - vbnc, 0.0), "MB6": (b["gs6"], b["gs6"], b["ds8"]),
        "MB7": (b["sd7"] + b["sg4"], b["sd7"], 0.0), "MB8": (vbnc, b["ds8"], 0.0),
    }
    devices = {name: figures(look[d[name].kind], d[name], *at[name], margin_only) for name in named}
    nodes = {"vdd": vdd_v, "out": vout_v, "inp": vx_v, "vbn": vbn, "vbp": b["vbp"], "vbpc": vbpc,
             "pshift": b["pshift"], "vbnc": vbnc, "nshift": b["nshift"], "fn": fn, "sn": sn, "tail": tail,
             "cmfb": vgs9}
    return {"nodes": nodes, "devices": devices, "currents": {"i3": i3, "itail": itail, "icasc": icasc}}


def margins(tables, d, design, conditions_list, vouts, vxs, devices=HALF, sides=("top", "bottom")):
    """One Margin a half-circuit device (of those named), condition, output and input CM."""
    rows = []
    for condition in conditions_list:
        corner = table_corner(condition.process, condition.temp_c)
        n, p = tables("nfet", corner), tables("pfet", corner)
        biased = bias(n, p, d, design, condition.vdd_v, sides)
        for vout in vouts:
            for vx in vxs:
                point = operating_point(n, p, d, design, condition.vdd_v, vout, vx, biased, devices, True)
                rows += [Margin(name, figures_["margin_v"], condition.name, vout, vx)
                         for name, figures_ in point["devices"].items()]
    return rows


def worst(rows):
    """{device: its least Margin}; of equal margins the first given is kept."""
    found = {}
    for row in rows:
        if row.device not in found or row.margin_v < found[row.device].margin_v:
            found[row.device] = row
    return found


def short(worst_rows, bar_v):
    """The devices whose least margin lies under the bar, least first; a margin exactly at the bar passes, and the
    level shifts, in triode by design, are left out."""
    return sorted((row for row in worst_rows.values() if row.margin_v < bar_v - 1e-12 and row.device not in TRIODE),
                  key=lambda row: row.margin_v)


def label(device):
    return f"{device}, {TWIN[device]}" if device in TWIN else device
