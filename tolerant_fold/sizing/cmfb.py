"""sc_cmfb: capacitors, the vb_cm replica, and the boosted switches with their lines for the sizing note."""

import math

from .. import DesignError
from ..files import number, read_toml
from . import switches
from .gmid_size import FINGER_MAX_UM, FINGER_MIN_UM, Device, fingers
from .margins import diode_vgs, on_grid, vgs_for

MIM_F_UM2 = switches.MIM_F_UM2
PASSES = 20                      # fixed-point passes of the replica feed
KEYS = ("unit_side_um", "vcm_v", "step_v", "frames", "cm_limit_v", "recovery_share", "settle", "rst_s",
        "boost_ratio", "stress_v", "stress_margin_v", "junction_f_um", "replica_multiple", "mirror_l_um",
        "mirror_w_um", "decoupling_side_um")
COUNTS = ("c1_units", "c2_units", "frames", "replica_multiple")
SUPPLIES = {"ss": 1.62, "tt": 1.8, "ff": 1.98}
PREFIX = {"track": "CMT_", "hold": "CMH_", "out": "CMA_", "rst": "CMR_"}


def read_targets(path):
    """[cmfb] of design/targets.toml, with [switch] and [boot] for the boosters; counts are whole numbers."""
    table = read_toml(path)
    t = switches.read_targets(path)
    t |= {f"cmfb.{key}": number(table, f"cmfb.{key}", path) for key in KEYS + ("c1_units", "c2_units")}
    for key in COUNTS:
        if not isinstance(table["cmfb"][key], int):
            raise DesignError(f"{path}: cmfb.{key} must be a whole number")
    for key in ("recovery_share", "settle", "boost_ratio"):
        if not t[f"cmfb.{key}"] < 1:
            raise DesignError(f"{path}: cmfb.{key} must lie between 0 and 1")
    return t


# CAPACITORS

def recovery_residual_v(step_v, c1_units, c2_units, frames):
    """CM error left after `frames` holds: each hold shares C1's charge with a fresh C2."""
    return step_v * (c1_units / (c1_units + c2_units)) ** frames


def check_recovery(t):
    residual = recovery_residual_v(t["cmfb.step_v"], t["cmfb.c1_units"], t["cmfb.c2_units"], int(t["cmfb.frames"]))
    allowed = t["cmfb.recovery_share"] * t["cmfb.cm_limit_v"]
    if residual > allowed:
        raise DesignError(f"cmfb: C1 {t['cmfb.c1_units']:g} and C2 {t['cmfb.c2_units']:g} units leave "
                          f"{residual * 1e3:.2f} mV of a {t['cmfb.step_v']:g} V CM step after "
                          f"{t['cmfb.frames']:g} holds, over the {allowed * 1e3:.2f} mV allowed")
    return residual


def check_load(parts, budget_f):
    """Each output's load in hold beside cload against the OTA's allowance (loop.c_out_extra_f)."""
    total = sum(parts.values())
    if total > budget_f * (1 + 1e-9):         # exactly at the allowance passes, whatever the sum's rounding
        listed = ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in parts.items())
        raise DesignError(f"cmfb: {total * 1e15:.1f} fF on each output in hold ({listed}) is over the OTA's "
                          f"{budget_f * 1e15:.0f} fF allowance (loop.c_out_extra_f)")
    return total


# VB_CM REPLICA

def unit(name, kind, role, l_um, w_um, id_a, units=1):
    nf, wf = switches.fingers(w_um)
    return Device(name, kind, role, l_um, round(wf, 2), nf * units, id_a, cell="sc_cmfb")


def fingered(name, kind, role, l_um, w_um, id_a):
    nf = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    if w_um / nf < FINGER_MIN_UM:
        raise DesignError(f"cmfb: {name} needs W = {w_um:.2f} um, which no count of 5 to 7 um fingers gives; "
                          f"change cmfb.replica_multiple")
    return Device(name, kind, role, l_um, round(w_um / nf, 2), nf, id_a, cell="sc_cmfb")


def feed(tables, devices, corner, vdd_v, ib_a):
    """vb_cm at a table corner and supply: master current into MD, MM 1:1 into the pfet diode MP, MS m:1 into
    the replica diode MR. Returns (vb_cm, replica current)."""
    nfet, pfet = tables("nfet", corner), tables("pfet", corner)
    md, mm, mp, ms, mr = (devices[k] for k in ("CM_MD", "CM_MM", "CM_MP", "CM_MS", "CM_MR"))
    vgs_d = diode_vgs(nfet, md, ib_a)
    i_mm, vsg_p = ib_a, 0.8
    for _ in range(PASSES):
        vsg_p = diode_vgs(pfet, mp, i_mm)
        i_mm = nfet.value("id_w_a_um", mm.l_um, vgs_d, *on_grid(nfet, vdd_v - vsg_p, 0.0)) * mm.w_um
    i_ms, vb = ms.id_a, 0.75
    for _ in range(PASSES):
        vb = diode_vgs(nfet, mr, i_ms)
        i_ms = pfet.value("id_w_a_um", ms.l_um, vsg_p, *on_grid(pfet, vdd_v - vb, 0.0)) * ms.w_um
    return vb, i_ms


def replica(tables, t, sink, ib_a):
    """The feed's devices and a diode copy of M9 (same L, same finger kind) whose width puts vb_cm on M9's
    predicted VGS at tt, 27 C, 1.8 V. A diode sits at VDS = VGS, M9 at some 0.27 V: the width takes the
    density ratio between the two drain voltages, so no stack is needed (a device whose gate is also at vb_cm
    would sit some 0.3 V under threshold and take thousands of um)."""
    l_m, w_m, m = t["cmfb.mirror_l_um"], t["cmfb.mirror_w_um"], int(t["cmfb.replica_multiple"])
    devices = {
        "CM_MD": unit("CM_MD", "nfet", "sc_cmfb master current diode", l_m, w_m, ib_a),
        "CM_MM": unit("CM_MM", "nfet", "sc_cmfb feed mirror", l_m, w_m, ib_a),
        "CM_MP": unit("CM_MP", "pfet", "sc_cmfb feed pfet diode", l_m, w_m, ib_a),
        "CM_MS": unit("CM_MS", "pfet", "sc_cmfb replica source", l_m, w_m, m * ib_a, units=m),
    }
    tt = sink.predict["tt"]
    nfet = tables("nfet", "tt_27")
    trial = fingered("CM_MR", "nfet", "vb_cm replica of M9", sink.l_um, m * ib_a * sink.w_um / sink.id_a, m * ib_a)
    devices["CM_MR"] = trial
    for _ in range(PASSES):
        _, i_mr = feed(tables, devices, "tt_27", SUPPLIES["tt"], ib_a)
        density = nfet.value("id_w_a_um", sink.l_um, tt["vgs_v"], tt["vgs_v"], 0.0)
        devices["CM_MR"] = fingered("CM_MR", "nfet", "vb_cm replica of M9", sink.l_um, i_mr / density, m * ib_a)
    return devices


def replica_errors(tables, devices, sink, ib_a):
    """vb_cm less M9's predicted VGS, for M9's predicted corners (27 C) at each supply of the specification."""
    rows = []
    for process, predict in sink.predict.items():
        target = vgs_for(tables("nfet", f"{process}_27"), sink, predict["id_a"], predict["vds_v"], 0.0)
        for vdd in sorted(SUPPLIES.values()):
            vb, _ = feed(tables, devices, f"{process}_27", vdd, ib_a)
            rows.append({"process": process, "vdd_v": vdd, "vb_cm_v": vb, "vb_star_v": target,
                         "error_v": vb - target})
    return rows


def vb_cm_range(tables, devices, ib_a, vdd_v):
    """Least and greatest vb_cm over the nine table corners at one supply."""
    found = [feed(tables, devices, f"{p}_{temp}", vdd_v, ib_a)[0]
             for p in ("tt", "ss", "ff") for temp in ("m40", "27", "85")]
    return min(found), max(found)


# SWITCHES

def least_width_um(tables, l_um, vgs_v, level_v, bound_ohm):
    return switches.ron_ohm(tables("nfet", "ss_m40"), 1.0, l_um, vgs_v, level_v) / bound_ohm


def booster_parts(t, prefix, c_boost_f):
    """A booster's devices (boot_switch's sizes), boost capacitor and resistors under its own prefix."""
    parts = switches.booster_devices(t, prefix, "sc_cmfb", "sc_cmfb booster")
    side = switches.mim_side_um(c_boost_f, t["switch.mim_step_um"])
    cap = {"kind": "mim", "w_um": side, "l_um": side, "cell": "sc_cmfb"}
    return parts, cap, switches.booster_resistors(t, prefix, "sc_cmfb"), MIM_F_UM2 * side * side


def size(t, tables, ota, loads):
    """ota: the OTA's sizing result; loads: vcmi, output range, cload and the allowance beside it."""
    vcm, ratio, l_um = t["cmfb.vcm_v"], t["cmfb.boost_ratio"], t["boot.l_um"]
    vdd_ss, vdd_max = switches.SS[2], SUPPLIES["ff"]
    ib = ota["ibias_a"]
    sink = next(d for d in ota["devices"] if d.name == "M9")

    residual = check_recovery(t)
    c_unit = MIM_F_UM2 * t["cmfb.unit_side_um"] ** 2
    c1, c2 = t["cmfb.c1_units"] * c_unit, t["cmfb.c2_units"] * c_unit

    feed_devices = replica(tables, t, sink, ib)
    errors = replica_errors(tables, feed_devices, sink, ib)
    vb_low_ss, vb_high_ss = vb_cm_range(tables, feed_devices, ib, vdd_ss)
    vb_low_max, _ = vb_cm_range(tables, feed_devices, ib, vdd_max)

    # Ron bounds
    c_cmfb = 2 * tables("nfet", "ss_m40").value("cgg_w_f_um", sink.l_um, sink.predict["ss"]["vgs_v"],
                                                 sink.predict["ss"]["vds_v"], 0.0) * sink.w_um + 2 * (c1 + c2)
    pair_bound = t["switch.track_s"] / -math.log(t["cmfb.settle"]) / c2
    rst_bound = t["cmfb.rst_s"] / -math.log(t["cmfb.settle"]) / c_cmfb

    # switch widths at the aimed boost, each path of a pair at half its bound
    vgs_aim = ratio * vdd_ss
    need = {
        "SA": max(least_width_um(tables, l_um, vgs_aim, vcm, pair_bound / 2),
                  least_width_um(tables, l_um, vgs_aim, loads["vout_max_v"], pair_bound / 2)),
        "SB": least_width_um(tables, l_um, vgs_aim + vcm - vb_high_ss, vb_high_ss, pair_bound / 2),
        "SR": least_width_um(tables, l_um, vgs_aim + vcm - vb_high_ss, vb_high_ss, rst_bound),
    }
    need = {k: w * (1 + t["switch.ron_margin"]) for k, w in need.items()}
    widths = {}
    devices = list(feed_devices.values())
    for key, w in need.items():
        nf, wf = fingers(w)
        widths[key] = round(wf * nf, 4)
        devices.append(Device(f"CM_{key}", "nfet", "sc_cmfb switch", l_um, wf, nf, 0.0,
                              note="switch device", cell="sc_cmfb"))

    # boosters
    load_on = {"track": (2 * widths["SA"] + 2 * widths["SB"], vcm), "hold": (2 * widths["SB"], vcm),
               "out": (widths["SA"], loads["vout_max_v"]), "rst": (widths["SR"], vcm)}
    caps = {"CM_C1": {"kind": "mim", "w_um": t["cmfb.unit_side_um"], "l_um": t["cmfb.unit_side_um"],
                      "units": int(t["cmfb.c1_units"]), "cell": "sc_cmfb"},
            "CM_C2": {"kind": "mim", "w_um": t["cmfb.unit_side_um"], "l_um": t["cmfb.unit_side_um"],
                      "units": int(t["cmfb.c2_units"]), "cell": "sc_cmfb"},
            "CM_CD": {"kind": "mim", "w_um": t["cmfb.decoupling_side_um"], "l_um": t["cmfb.decoupling_side_um"],
                      "cell": "sc_cmfb"}}
    res, boost = {}, {}
    for kind, (width, level) in load_on.items():
        c_gate = switches.gate_load_f(tables, t, width, level, vgs_aim)
        parts, cap, resistor, c_boost = booster_parts(t, PREFIX[kind], switches.boost_cap_f(c_gate, vdd_ss, level,
                                                                                              ratio))
        devices += parts
        caps[f"{PREFIX[kind]}CB"] = cap
        res |= resistor
        boost[kind] = {"c_gate_f": c_gate, "c_boost_f": c_boost,
                       "vgs": lambda vdd, lv, cb=c_boost, cg=c_gate: switches.boosted_vgs(cb, cg, vdd, lv)}

    # Stress at the highest supply. A gate at vcm + boost sits over vb_cm, and a plate can close 0.3 V away.
    swing = loads["vout_max_v"] - vcm
    stress = {
        "track": boost["track"]["vgs"](vdd_max, vcm) + max(vcm - vb_low_max, swing),
        "hold": boost["hold"]["vgs"](vdd_max, vcm) + vcm - vb_low_max,
        "out": max(boost["out"]["vgs"](vdd_max, loads["vout_max_v"]) + swing,
                   boost["out"]["vgs"](vdd_max, loads["vout_min_v"])),
        "rst": boost["rst"]["vgs"](vdd_max, vcm) + vcm - vb_low_max,
    }
    ceiling = t["cmfb.stress_v"] - t["cmfb.stress_margin_v"]
    for kind, vgs in stress.items():
        if vgs > ceiling:
            raise DesignError(f"cmfb: the {kind} switches' gate reaches {vgs:.3f} V over a terminal at "
                              f"{vdd_max:g} V, over {ceiling:.2f} V; lower cmfb.boost_ratio")

    load = check_load({"C1": c1, "C2": c2, "junctions": t["cmfb.junction_f_um"] * (widths["SA"] + t["boot.mi_w_um"]),
                       "booster": boost["out"]["c_gate_f"] * boost["out"]["c_boost_f"]
                       / (boost["out"]["c_gate_f"] + boost["out"]["c_boost_f"])}, loads["c_out_extra_f"])

    def switch(terminals, key, level_v, vgs_ss, vgs_tt, bound_ohm, bound, shared=()):
        return switches.line(tables, terminals, "bootstrapped", f"CM_{key}", widths[key], l_um, level_v, vgs_ss,
                             vgs_tt, bound_ohm, bound, shared)

    pair_text = f"C2 refreshed to {t['cmfb.settle'] * 100:g} % in ph1"
    share_text = f"C2 shared with C1 to {t['cmfb.settle'] * 100:g} % in ph1's length"
    vgs = {kind: (b["vgs"](vdd_ss, vcm), b["vgs"](switches.TT[2], vcm)) for kind, b in boost.items()}
    out_ss = boost["out"]["vgs"](vdd_ss, loads["vout_max_v"]), boost["out"]["vgs"](switches.TT[2],
                                                                                  loads["vout_max_v"])
    lift = vcm - vb_high_ss
    lines = {
        "cmfb_track_a": switch("C2 plate A to vcm", "SA", vcm, *vgs["track"], pair_bound, pair_text,
                               ["cmfb_track_b"]),
        "cmfb_track_b": switch("C2 plate B to vb_cm", "SB", vb_high_ss, vgs["track"][0] + lift,
                               vgs["track"][1] + lift, pair_bound, pair_text, ["cmfb_track_a"]),
        "cmfb_hold_a": switch("C2 plate A to outp, outn", "SA", loads["vout_max_v"], *out_ss, pair_bound,
                              share_text, ["cmfb_hold_b"]),
        "cmfb_hold_b": switch("C2 plate B to cmfb", "SB", vb_high_ss, vgs["hold"][0] + lift,
                              vgs["hold"][1] + lift, pair_bound, share_text, ["cmfb_hold_a"]),
        "cmfb_rst": switch("cmfb to vb_cm", "SR", vb_high_ss, vgs["rst"][0] + lift, vgs["rst"][1] + lift,
                           rst_bound, f"cmfb node to {t['cmfb.settle'] * 100:g} % in {t['cmfb.rst_s'] * 1e9:g} ns"),
    }
    return {"devices": devices, "caps": caps, "res": res, "switches": lines,
            "c1_f": c1, "c2_f": c2, "residual_v": residual, "load_f": load, "c_cmfb_f": c_cmfb,
            "replica_errors": errors, "vb_cm_range_ss_v": (vb_low_ss, vb_high_ss), "vb_cm_low_max_v": vb_low_max,
            "stress_v": stress, "boost": {k: {"c_gate_f": b["c_gate_f"], "c_boost_f": b["c_boost_f"]}
                                         for k, b in boost.items()}}
