"""The sample-and-hold's switches: boot_switch sized from the gm/ID tables, and a line per switch for the sizing note."""

import math

from .. import DesignError
from ..files import number, read_toml
from .gmid_size import Device, fingers

VDS_V = 0.05                     # the tables' least drain voltage: Ron is VDS / ID there
MIM_F_UM2 = 2e-15                # cap_mim_m3_1, nominal
SS = ("ss", -40, 1.62)           # the line's Vth and Ron
HOT = ("ss", 85, 1.62)           # the switches' worst Ron: mobility falls faster than Vth with temperature
TT = ("tt", 27, 1.8)
BOOSTER = {"mi": "nfet", "mb": "nfet", "mbf": "nfet", "mc": "pfet", "mt": "pfet", "mxp": "pfet", "mxs": "nfet",
           "mxb": "nfet", "mg2": "nfet", "mga": "nfet", "mgb": "nfet", "mgp": "pfet"}
SWITCH_KEYS = ("w_um", "l_um", "level_v", "vgs_ss_v", "vth_ss_v", "ron_ss_ohm", "ron_hot_ohm", "ron_tt_ohm",
               "tg_ron_ss_ohm", "bound_ohm")
SWITCH_TEXT = ("terminals", "kind", "device", "bound")


def read_targets(path):
    """[switch] and [boot] of design/targets.toml, every value a number above 0."""
    table = read_toml(path)
    keys = ["switch." + k for k in ("vin_min_v", "vin_max_v", "boost_ratio", "ron_in_top_ohm", "tau_track_s",
                                    "ron_flip_ohm", "ron_margin", "short_settle", "track_s", "c_par_extra_f",
                                    "mim_step_um")]
    keys += ["boot.l_um", "boot.rd_l_um", "boot.rg_l_um", "boot.rx_l_um", "boot.mxp_l_um"] + [f"boot.{name}_w_um" for name in BOOSTER]
    t = {key: number(table, key, path) for key in keys}
    if not 0 < t["switch.boost_ratio"] < 1 or not 0 < t["switch.short_settle"] < 1:
        raise DesignError(f"{path}: switch.boost_ratio and switch.short_settle must lie between 0 and 1")
    if t["switch.vin_min_v"] >= t["switch.vin_max_v"]:
        raise DesignError(f"{path}: switch.vin_min_v must lie below switch.vin_max_v")
    return t


def ron_ohm(lookup, w_um, l_um, vgs_v, vsb_v):
    """Channel resistance at a small drain voltage: VDS / ID from the table; off (inf) at VGS <= 0."""
    if vgs_v <= 0:
        return math.inf
    return VDS_V / (lookup.value("id_w_a_um", l_um, vgs_v, VDS_V, vsb_v) * w_um)


def tg_ron_ohm(nfet, pfet, w_um, l_um, vdd_v, level_v):
    """A transmission gate of two devices of this size, gates at vdd and vss, passing level_v."""
    rn = ron_ohm(nfet, w_um, l_um, vdd_v - level_v, level_v)
    rp = ron_ohm(pfet, w_um, l_um, level_v, vdd_v - level_v)
    return 1 / (1 / rn + 1 / rp)


def boosted_vgs(c_boost_f, c_gate_f, vdd_v, level_v):
    """Gate over source once the boost capacitor, charged to vdd, has shared its charge with the gate side.

    Every capacitance on the gate side is counted to ground, which reads low: a switch's gate-to-channel part
    moves with its source."""
    return (c_boost_f * vdd_v - c_gate_f * level_v) / (c_boost_f + c_gate_f)


def boost_cap_f(c_gate_f, vdd_v, level_v, ratio):
    """The least boost capacitor for boosted_vgs >= ratio x vdd at level_v."""
    return c_gate_f * (ratio * vdd_v + level_v) / ((1 - ratio) * vdd_v)


def mim_side_um(c_f, step_um):
    """Side of a square cap_mim_m3_1 of at least c_f, rounded up to step_um."""
    return math.ceil(math.sqrt(c_f / MIM_F_UM2) / step_um) * step_um


def booster_devices(t, prefix, cell, role):
    """A booster's transistors, boot_switch's sizes, under a device-name prefix."""
    return [Device(f"{prefix}{name.upper()}", kind, role, t["boot.mxp_l_um"] if name == "mxp" else t["boot.l_um"],
                   t[f"boot.{name}_w_um"], 1, 0.0, note="switch device", cell=cell) for name, kind in BOOSTER.items()]


def booster_resistors(t, prefix, cell):
    return {f"{prefix}{name}": {"kind": "xhigh_po_0p35", "l_um": t[f"boot.{name.lower()}_l_um"], "cell": cell}
            for name in ("RD", "RG", "RX")}


def line(tables, terminals, kind, device, w_um, l_um, level_v, vgs_ss_v, vgs_tt_v, bound_ohm, bound, shared=()):
    """One switch's figures at its worst signal level: Vth with body effect and Ron at ss, -40 C, 1.62 V; Ron at
    ss, 85 C and at tt; a transmission gate of the same size at ss, -40 C, for comparison. shared: other switches
    in its bound."""
    nfet_ss, pfet_ss, nfet_tt = tables("nfet", "ss_m40"), tables("pfet", "ss_m40"), tables("nfet", "tt_27")
    vth = nfet_ss.value("vth_v", l_um, vgs_ss_v, VDS_V, level_v)
    return {"terminals": terminals, "kind": kind, "device": device, "w_um": w_um, "l_um": l_um, "level_v": level_v,
            "vgs_ss_v": vgs_ss_v, "vth_ss_v": vth, "ron_ss_ohm": ron_ohm(nfet_ss, w_um, l_um, vgs_ss_v, level_v),
            "ron_hot_ohm": ron_ohm(tables("nfet", "ss_85"), w_um, l_um, vgs_ss_v, level_v),
            "ron_tt_ohm": ron_ohm(nfet_tt, w_um, l_um, vgs_tt_v, level_v),
            "tg_ron_ss_ohm": tg_ron_ohm(nfet_ss, pfet_ss, w_um, l_um, SS[2], level_v),
            "bound_ohm": bound_ohm, "bound": bound, "shared": list(shared)}


def gate_load_f(tables, t, w_main_um, level_v, vgs_v):
    """Capacitance the boost capacitor shares its charge with: the gates on the boosted node and an allowance."""
    nfet, pfet, l_um = tables("nfet", "ss_m40"), tables("pfet", "ss_m40"), t["boot.l_um"]
    on = nfet.value("cgg_w_f_um", l_um, vgs_v, VDS_V, level_v)
    off = pfet.value("cgg_w_f_um", l_um, 0.0, VDS_V, 0.0)       # MC: gate and source both on the boosted node
    nfets = w_main_um + t["boot.mi_w_um"] + t["boot.mxb_w_um"]
    return on * nfets + off * t["boot.mc_w_um"] + t["switch.c_par_extra_f"]


def size(t, tables, ota):
    """boot_switch's devices, boost capacitor and delay resistor, and the lines of the switches it serves.

    ota: the OTA's sizing result (Cs, Cp) and its targets (vcmi, outputs, loads)."""
    vdd, ratio, l_um = SS[2], t["switch.boost_ratio"], t["boot.l_um"]
    vgs = ratio * vdd
    vin_max, vcmi, cs, cx = t["switch.vin_max_v"], ota["vcmi_v"], ota["cs_f"], ota["cx_f"]

    def ron_w(level):  # ohm um, the worse of ss at both temperature ends
        return max(ron_ohm(tables("nfet", corner), 1.0, l_um, vgs, level) for corner in ("ss_m40", "ss_85"))

    short_bound = 2 * t["switch.track_s"] / -math.log(t["switch.short_settle"]) / ota["c_out_f"]
    # track: the sum of the loop's open-circuit time constants, Cs through both switches and the x-node through the
    # top-plate one, bounds its slowest
    tau_w = ron_w(vin_max) * cs + ron_w(vcmi) * (cs + cx)
    need_um = max(tau_w / t["switch.tau_track_s"], (ron_w(vin_max) + ron_w(vcmi)) / t["switch.ron_in_top_ohm"],
                  ron_w(ota["vout_max_v"]) / t["switch.ron_flip_ohm"],
                  ron_w(ota["vout_max_v"]) / short_bound) * (1 + t["switch.ron_margin"])
    nf, wf = fingers(need_um)
    w_main = round(wf * nf, 4)

    c_gate = gate_load_f(tables, t, w_main, vin_max, vgs)
    side = mim_side_um(boost_cap_f(c_gate, vdd, vin_max, ratio), t["switch.mim_step_um"])
    c_boost = MIM_F_UM2 * side * side

    devices = [Device("SW_MS", "nfet", "boot_switch main switch", l_um, wf, nf, 0.0, note="switch device",
                      cell="boot_switch")]
    devices += booster_devices(t, "SW_", "boot_switch", "boot_switch booster")

    def vgs_at(vdd_v, level_v):
        return boosted_vgs(c_boost, c_gate, vdd_v, level_v)

    def switch(terminals, level_v, bound_ohm, bound, shared=()):
        return line(tables, terminals, "bootstrapped", "SW_MS", w_main, l_um, level_v, vgs_at(SS[2], level_v),
                    vgs_at(TT[2], level_v), bound_ohm, bound, shared)

    lines = {
        "input": switch("vinp, vinn to the bottom plate", vin_max, t["switch.ron_in_top_ohm"],
                        "input plus top-plate, tau <= 160 ps (DR12)", ["top_plate"]),
        "top_plate": switch("x-node to vcmi", vcmi, t["switch.ron_in_top_ohm"],
                            "input plus top-plate, tau <= 160 ps (DR12)", ["input"]),
        "flip": switch("bottom plate to fbp, fbn", ota["vout_max_v"], t["switch.ron_flip_ohm"],
                       "pole with Cs and the x-node at 20 x the loop UGF (DR11)"),
        "output_short": switch("voutp to voutn", ota["vout_max_v"], short_bound,
                               f"outputs within {t['switch.short_settle'] * 100:g} % by the end of ph1"),
    }
    lines["output_short"]["load_f"] = ota["c_out_f"]
    return {"devices": devices, "caps": {"SW_CB": {"kind": "mim", "w_um": side, "l_um": side, "cell": "boot_switch"}},
            "res": booster_resistors(t, "SW_", "boot_switch"),
            "switches": lines, "c_gate_f": c_gate, "c_boost_f": c_boost, "boost_ss_v": vgs_at(vdd, vin_max),
            "need_w_um": need_um, "tau_track_s": tau_w / w_main}


def in_bound(lines, name):
    """The Ron judged against a line's bound, the worse of ss at -40 and 85 C: its own, or the sum with the
    switches it shares the bound with."""
    def worst(entry):
        return max(entry["ron_ss_ohm"], entry["ron_hot_ohm"])
    return worst(lines[name]) + sum(worst(lines[other]) for other in lines[name].get("shared", []))


def switch_table(sizes, path="design/sizes.toml"):
    """The switch table of the sizing note from design/sizes.toml's [switch.*]; a missing or garbled entry stops."""
    lines = sizes.get("switch")
    if not isinstance(lines, dict) or not lines:
        raise DesignError(f"{path}: no [switch.*] tables")
    for name, entry in lines.items():
        for key in SWITCH_KEYS:
            number(sizes, f"switch.{name}.{key}", path, positive=key not in ("vth_ss_v",))
        for key in SWITCH_TEXT:
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise DesignError(f"{path}: switch.{name}.{key} is missing or not text")
        if entry["device"] not in sizes.get("device", {}):
            raise DesignError(f"{path}: switch.{name}.device {entry['device']} has no [device.{entry['device']}]")
        for other in entry.get("shared", []):
            if other not in lines:
                raise DesignError(f"{path}: switch.{name}.shared names {other}, which has no [switch.{other}]")
    rows = ["| Switch | Terminals | Kind | W/L (um) | Worst level (V) | Vgs (V) | Vth (V) | Vgs - Vth (V) | "
            "Ron ss -40 C (ohm) | Ron ss 85 C (ohm) | Ron tt (ohm) | Transmission gate, same size, ss -40 C (ohm) | "
            "Bound (ohm) | |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, e in lines.items():
        judged = in_bound(lines, name)
        held = "met" if judged <= e["bound_ohm"] else "**over**"
        shared = f" (sum {judged:.0f})" if e.get("shared") else ""
        tg = "off" if e["tg_ron_ss_ohm"] > 1e6 else f"{e['tg_ron_ss_ohm']:.0f}"
        rows.append(f"| {name.replace('_', ' ')} | {e['terminals']} | {e['kind']} | {e['w_um']:g}/{e['l_um']:g} | "
                    f"{e['level_v']:.2f} | {e['vgs_ss_v']:.3f} | {e['vth_ss_v']:.3f} | "
                    f"{e['vgs_ss_v'] - e['vth_ss_v']:.3f} | {e['ron_ss_ohm']:.0f} | {e['ron_hot_ohm']:.0f}{shared} | "
                    f"{e['ron_tt_ohm']:.0f} | "
                    f"{tg} | {e['bound_ohm']:.0f}: {e['bound']} | {held} |")
    return rows
