"""sample_hold's own parts: Cs, the clock inverters, the CMFB's master-current mirror and the x-node's load."""

import dataclasses
import math

import numpy as np

from .. import DesignError
from ..files import number, read_toml
from .gmid_size import Device

MIM_AREA_F_UM2 = 2.0e-15         # cap_mim_m3_1 at the typical corner (the kit's camimc)
MIM_EDGE_F_UM = 0.19e-15         # and its perimeter term (cpmimc)
KEYS = ("clock_l_um", "clock_n_w_um", "clock_p_w_um", "mim_step_um")


def read_targets(path):
    """[block] of design/targets.toml, every value a number above 0."""
    table = read_toml(path)
    return {key: number(table, f"block.{key}", path) for key in KEYS}


def mim_f(side_um):
    """A square cap_mim_m3_1's capacitance at the typical corner, area and perimeter."""
    return MIM_AREA_F_UM2 * side_um ** 2 + MIM_EDGE_F_UM * 4 * side_um


def cs_side_um(cs_f, step_um):
    """The square on the step whose typical capacitance lies nearest cs_f. The perimeter term puts it below the
    area's own side, by some 0.2 um at 0.5 pF, so every side within a micron of that is tried."""
    centre = math.sqrt(cs_f / MIM_AREA_F_UM2)
    count = math.ceil(1.0 / step_um)
    base = math.floor(centre / step_um)
    candidates = [n * step_um for n in range(max(1, base - count), base + count + 2)]
    return min(candidates, key=lambda side: abs(mim_f(side) - cs_f))


def size(t, ota, cmfb):
    """ota: the OTA's sizing result (Cs, the master current, MB0); cmfb: sc_cmfb's (its feed devices)."""
    side = cs_side_um(ota["cs_f"], t["mim_step_um"])
    if abs(mim_f(side) - ota["cs_f"]) > 0.05 * ota["cs_f"]:
        raise DesignError(f"block: no square on a {t['mim_step_um']:g} um step comes within 5 % of Cs "
                          f"{ota['cs_f'] * 1e15:.0f} fF; change block.mim_step_um")
    master = next(d for d in ota["devices"] if d.name == "MB0")
    feed = next(d for d in cmfb["devices"] if d.name == "CM_MP")
    ib = ota["ibias_a"]

    # sc_cmfb's master current: a copy of fc_ota's master diode, turned round by a pfet mirror
    devices = [Device("SH_MN", "nfet", "sc_cmfb master current, mirror of MB0", master.l_um, master.wf_um,
                      master.nf, ib, cell="sample_hold"),
               Device("SH_MP", "pfet", "sc_cmfb master current, pfet diode", feed.l_um, feed.wf_um, feed.nf, ib,
                      cell="sample_hold"),
               Device("SH_MS", "pfet", "sc_cmfb master current, pfet source", feed.l_um, feed.wf_um, feed.nf, ib,
                      cell="sample_hold")]
    devices += [Device(f"SH_INV{kind[0].upper()}", kind, "clock inverter", t["clock_l_um"], t[f"clock_{kind[0]}_w_um"],
                       1, 0.0, note="clock inverter", cell="sample_hold") for kind in ("nfet", "pfet")]
    caps = {"SH_CS": {"kind": "mim", "w_um": side, "l_um": side, "cell": "sample_hold"}}
    return {"devices": devices, "caps": caps, "cs_f": mim_f(side), "cs_side_um": side}


# X-NODE LOAD

@dataclasses.dataclass
class XNode:
    process: str
    wiring_f: float
    cgg_f: float                 # M1's, overlap and fringe included
    miller_f: float              # Cgd x gm1/gm5

    @property
    def total_f(self):
        return self.wiring_f + self.cgg_f + self.miller_f


def predicted(device, process, key):
    value = device.predict.get(process, {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"x-node load: {device.name} has no predicted {key} at {process}")
    return float(value)


def x_node_at(tables, ota, process):
    """The x-node's load with M1 at its operating point predicted for process (27 C): the wiring that the sizing
    allows (Cp), M1's Cgg and its Miller share.

    The gain to M1's drain is taken as gm1/gm5, M5's source being the folding node; gmb5 and the gds terms only
    lower it, so the share is an upper bound. Cgd is half the overlap and fringe that the table adds to the
    instance's Cgg at M1's L (gate-source and gate-drain alike; the intrinsic Cgd is near 0 in saturation)."""
    devices = {device.name: device for device in ota["devices"]}
    if "M1" not in devices or "M5" not in devices:
        raise DesignError("x-node load: the OTA's sizing has no M1 or no M5")
    m1, m5 = devices["M1"], devices["M5"]
    bias = [predicted(m1, process, key) for key in ("vgs_v", "vds_v", "vsb_v")]
    gain = predicted(m1, process, "gm_s") / predicted(m5, process, "gm_s")
    lookup = tables("nfet", f"{process}_27")
    cgg_f = lookup.device_point(m1.l_um, m1.w_um, *bias, nf=m1.nf)["cgg_f"]
    grid, overlap = lookup.table.grid, lookup.table.meta.get("overlap_f")
    if not isinstance(overlap, list) or len(overlap) != len(grid.l_um):
        raise DesignError(f"{lookup.table.path}: its header has no overlap_f with one value a length")
    cgd_f = float(np.interp(m1.l_um, grid.l_um, overlap)) / 2 * m1.w_um / grid.w_um
    return XNode(process, ota["cp_f"], cgg_f, cgd_f * gain)


def x_node(tables, ota):
    """The x-node's load at every process that M1 is predicted at; the largest, as the harder load on the track."""
    m1 = next((device for device in ota["devices"] if device.name == "M1"), None)
    if m1 is None or not m1.predict:
        raise DesignError("x-node load: M1 has no predictions, which the load needs")
    return max((x_node_at(tables, ota, process) for process in sorted(m1.predict)), key=lambda load: load.total_f)
