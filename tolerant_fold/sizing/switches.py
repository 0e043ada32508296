"""The sample-and-hold's switches: boot_switch sized from the gm/ID tables, and a line per switch for the sizing note."""

import math

from .. import DesignError, ROOT
from ..corner_table import read_track_csv
from ..files import number, read_toml
from .gmid_size import LIMITS, Device, fingers
from .margins import table_corner

VDS_V = 0.05                     # the tables' least drain voltage: Ron is VDS / ID there
MIM_F_UM2 = 2e-15                # cap_mim_m3_1, nominal
# cap_mim_m3_1 as the kit models it at each passive corner: F/um2, and um added to each drawn side
MIM = {"low": (1.78e-15, 0.055), "nominal": (2e-15, 0.15), "high": (2.23e-15, 0.245)}
# Source or drain junction as the netlist draws it, per um of width, mean over a 1 to 3 V reverse swing. The
# tables hold no junctions; tests/test_switch_vgs.py holds this figure against ngspice.
JUNCTION_F_UM = 0.3e-15
ISLAND_STEPS = 16                # trapezoids along each Cgg path
ISLAND_PASSES = 12               # fixed-point passes of the boosted Vgs, which sets the channels' mean Cgg
SS = ("ss", -40, 1.62)           # the line's Vth and Ron
HOT = ("ss", 85, 1.62)           # the switches' worst Ron: mobility falls faster than Vth with temperature
TT = ("tt", 27, 1.8)
# switch_track's figures for each line: Vgs at the end of the on phase, and the instances whose worst Ron is shown
SIMULATED = {"input": ("vgs_in_end_v", ("ron_inu",)),
             "top_plate": ("vgs_top_end_v", ("ron_topu", "ron_topd")),
             "flip": ("vgs_flip_end_v", ("ron_flipu",)),
             "output_short": ("vgs_short_end_v", ("ron_shorta", "ron_shortb"))}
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
    run = table.get("switch", {}).get("track_run")
    if not isinstance(run, str) or not run.strip():
        raise DesignError(f"{path}: switch.track_run is missing or not a path")
    t["switch.track_run"] = run
    if not 0 < t["switch.boost_ratio"] < 1 or not 0 < t["switch.short_settle"] < 1:
        raise DesignError(f"{path}: switch.boost_ratio and switch.short_settle must lie between 0 and 1")
    if t["switch.vin_min_v"] >= t["switch.vin_max_v"]:
        raise DesignError(f"{path}: switch.vin_min_v must lie below switch.vin_max_v")
    if "held_boost_side_um" in table.get("switch", {}):
        t["switch.held_boost_side_um"] = number(table, "switch.held_boost_side_um", path)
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


def mean_cgg(lookup, l_um, start, end):
    """Cgg per um averaged along a straight line from start to end, each a (VGS, VSB) point, at VDS = 50 mV."""
    points = [[a + (b - a) * k / ISLAND_STEPS for a, b in zip(start, end)] for k in range(ISLAND_STEPS + 1)]
    values = [lookup.value("cgg_w_f_um", l_um, vgs, VDS_V, vsb) for vgs, vsb in points]
    return (sum(values) - (values[0] + values[-1]) / 2) / ISLAND_STEPS


def island_f(tables, corner, t, w_main_um, level_v, vgs_v):
    """The boost island's capacitances at one table corner, each taken over the swing it sees (island_vgs).

    rise: the nfet gates on g (main switch, MI, MXB) while they climb from vss to the signal, with no channel yet.
    on: the same gates above the signal, their channels at it, and MT, whose channel rides on the island under a
    gate held at the signal. fixed: what g faces on a fixed node, the source-side half of MC's gate, the drain-side
    half of MG2's and MG2's drain junction. top: MC's source junction, from t to vdd. The rest of MC and MT lies
    between t and g and takes no charge."""
    nfet, pfet, l_um = tables("nfet", corner), tables("pfet", corner), t["boot.l_um"]
    gates = w_main_um + t["boot.mi_w_um"] + t["boot.mxb_w_um"]
    rise = gates * mean_cgg(nfet, l_um, (0.0, 0.0), (0.0, level_v))
    on = gates * mean_cgg(nfet, l_um, (0.0, level_v), (vgs_v, level_v)) \
        + t["boot.mt_w_um"] * mean_cgg(pfet, l_um, (0.0, 0.0), (vgs_v, 0.0))
    fixed = (pfet.value("cgg_w_f_um", l_um, 0.0, VDS_V, 0.0) * t["boot.mc_w_um"]
             + nfet.value("cgg_w_f_um", l_um, 0.0, VDS_V, 0.0) * t["boot.mg2_w_um"]) / 2 \
        + JUNCTION_F_UM * t["boot.mg2_w_um"]
    return {"rise": rise, "on": on, "fixed": fixed, "top": JUNCTION_F_UM * t["boot.mc_w_um"]}


def island_vgs(tables, corner, t, c_boost_f, w_main_um, vdd_v, level_v, extra_f=0.0):
    """Gate over source at the end of the on phase, by charge balance on the island (t and g) from the off phase
    (t at vdd, g and the bottom plate at vss):

        Cb (VDD - Vgs) = C_rise Vin + C_on Vgs + C_fixed (Vin + Vgs) + C_top (Vin + Vgs - VDD)

    extra_f is added to C_fixed. C_on is averaged up to Vgs, so the balance is solved over a fixed count of passes."""
    vgs = 0.9 * vdd_v
    for _ in range(ISLAND_PASSES):
        c = island_f(tables, corner, t, w_main_um, level_v, vgs)
        fixed = c["fixed"] + extra_f
        vgs, last = ((c_boost_f + c["top"]) * vdd_v - (c["rise"] + fixed + c["top"]) * level_v) \
            / (c_boost_f + c["on"] + fixed + c["top"]), vgs
    if abs(vgs - last) > 1e-6:
        raise DesignError(f"boot_switch: the boosted Vgs at {level_v:g} V moved {abs(vgs - last) * 1e3:.3f} mV in "
                          f"the last of {ISLAND_PASSES} passes")
    return vgs


def island_cap_f(tables, corner, t, w_main_um, vdd_v, level_v, vgs_v, extra_f=0.0):
    """The least boost capacitor for vgs_v at level_v: island_vgs's balance solved for Cb."""
    c = island_f(tables, corner, t, w_main_um, level_v, vgs_v)
    fixed = c["fixed"] + extra_f
    taken = c["rise"] * level_v + c["on"] * vgs_v + fixed * (level_v + vgs_v) + c["top"] * (level_v + vgs_v - vdd_v)
    return taken / (vdd_v - vgs_v)


def mim_f(side_um, passives="nominal"):
    """A square cap_mim_m3_1 of this drawn side, as the kit models it at a passive corner."""
    per_um2, grow_um = MIM[passives]
    return per_um2 * (side_um + grow_um) ** 2


def passive_corner(limits, process, temp_c, vdd_v):
    """The specification's corner at this process, temperature and supply: its name and its passives."""
    for corner in read_toml(limits).get("corner", []):
        if (corner.get("process"), corner.get("temp"), corner.get("vdd")) == (process, temp_c, vdd_v):
            passives = corner.get("cap", "nominal")
            if passives not in MIM:
                raise DesignError(f"{limits}: corner {corner.get('name')}: cap {passives!r} is not one of "
                                  f"{', '.join(MIM)}")
            return corner.get("name"), passives
    raise DesignError(f"{limits}: no corner at {process}, {temp_c} C, {vdd_v:g} V")


def simulated(path, corner):
    """Each line's simulated Vgs and worst Ron at one corner, from a recorded switch_track csv."""
    figures = read_track_csv(path)
    if corner not in figures:
        raise DesignError(f"{path}: no figures at {corner}")
    found = figures[corner]
    return {line: {"vgs_v": found[vgs], "ron_ohm": max(found[name] for name in rons)}
            for line, (vgs, rons) in SIMULATED.items()}


def boosted_vgs(c_boost_f, c_gate_f, vdd_v, level_v):
    """Gate over source once the boost capacitor, charged to vdd, has shared its charge with the gate side.

    sc_cmfb's first cut: every capacitance on the gate side is counted to ground at its on-state Cgg, which reads
    low (boot_switch's island_vgs counts each part over the swing it sees)."""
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


def line(tables, terminals, kind, device, w_um, l_um, level_v, vgs_ss_v, vgs_tt_v, bound_ohm, bound, shared=(),
         vgs_hot_v=None):
    """One switch's figures at its worst signal level: Vth with body effect and Ron at ss, -40 C, 1.62 V; Ron at
    ss, 85 C (at vgs_hot_v where given, else at vgs_ss_v) and at tt; a transmission gate of the same size at ss,
    -40 C, for comparison. shared: other switches in its bound."""
    nfet_ss, pfet_ss, nfet_tt = tables("nfet", "ss_m40"), tables("pfet", "ss_m40"), tables("nfet", "tt_27")
    vth = nfet_ss.value("vth_v", l_um, vgs_ss_v, VDS_V, level_v)
    vgs_hot_v = vgs_ss_v if vgs_hot_v is None else vgs_hot_v
    return {"terminals": terminals, "kind": kind, "device": device, "w_um": w_um, "l_um": l_um, "level_v": level_v,
            "vgs_ss_v": vgs_ss_v, "vth_ss_v": vth, "ron_ss_ohm": ron_ohm(nfet_ss, w_um, l_um, vgs_ss_v, level_v),
            "ron_hot_ohm": ron_ohm(tables("nfet", "ss_85"), w_um, l_um, vgs_hot_v, level_v),
            "ron_tt_ohm": ron_ohm(nfet_tt, w_um, l_um, vgs_tt_v, level_v),
            "tg_ron_ss_ohm": tg_ron_ohm(nfet_ss, pfet_ss, w_um, l_um, SS[2], level_v),
            "bound_ohm": bound_ohm, "bound": bound, "shared": list(shared)}


def gate_load_f(tables, t, w_main_um, level_v, vgs_v):
    """sc_cmfb's first cut at what the boost capacitor shares its charge with: the gates on the boosted node at
    their on-state Cgg and an allowance (boosted_vgs)."""
    nfet, pfet, l_um = tables("nfet", "ss_m40"), tables("pfet", "ss_m40"), t["boot.l_um"]
    on = nfet.value("cgg_w_f_um", l_um, vgs_v, VDS_V, level_v)
    off = pfet.value("cgg_w_f_um", l_um, 0.0, VDS_V, 0.0)       # MC: gate and source both on the boosted node
    nfets = w_main_um + t["boot.mi_w_um"] + t["boot.mxb_w_um"]
    return on * nfets + off * t["boot.mc_w_um"] + t["switch.c_par_extra_f"]


def size(t, tables, ota, limits=LIMITS):
    """boot_switch's devices, boost capacitor and delay resistor, and the lines of the switches it serves.

    ota: the OTA's sizing result (Cs, Cp) and its targets (vcmi, outputs, loads). limits: the specification's
    corners, for the passives that each line's corner runs with."""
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

    # boost capacitor: drawn at the nominal 2 fF/um2, for the aimed Vgs with the layout's allowance on g
    extra = t["switch.c_par_extra_f"]
    c_need = island_cap_f(tables, "ss_m40", t, w_main, vdd, vin_max, vgs, extra)
    side_need = mim_side_um(c_need, t["switch.mim_step_um"])
    side = t.get("switch.held_boost_side_um", side_need)
    if side < side_need:
        raise DesignError(f"switch.held_boost_side_um {side:g} um lies below the {side_need:g} um that the aim needs")
    c_drawn = MIM_F_UM2 * side * side

    devices = [Device("SW_MS", "nfet", "boot_switch main switch", l_um, wf, nf, 0.0, note="switch device",
                      cell="boot_switch")]
    devices += booster_devices(t, "SW_", "boot_switch", "boot_switch booster")

    # each line's Vgs as drawn, without the allowance, at the passives its corner runs with
    passives = {corner: passive_corner(limits, *corner)[1] for corner in (SS, HOT, TT)}

    def vgs_at(corner, level_v):
        return island_vgs(tables, table_corner(corner[0], corner[1]), t, mim_f(side, passives[corner]), w_main,
                          corner[2], level_v)

    def switch(terminals, level_v, bound_ohm, bound, shared=()):
        return line(tables, terminals, "bootstrapped", "SW_MS", w_main, l_um, level_v, vgs_at(SS, level_v),
                    vgs_at(TT, level_v), bound_ohm, bound, shared, vgs_hot_v=vgs_at(HOT, level_v))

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
    ss_name = passive_corner(limits, *SS)[0]
    island = island_f(tables, "ss_m40", t, w_main, vin_max, lines["input"]["vgs_ss_v"])
    return {"devices": devices, "caps": {"SW_CB": {"kind": "mim", "w_um": side, "l_um": side, "cell": "boot_switch"}},
            "res": booster_resistors(t, "SW_", "boot_switch"),
            "switches": lines, "island_f": island, "c_need_f": c_need, "c_drawn_f": c_drawn,
            "c_boost_ss_f": mim_f(side, passives[SS]), "passives_ss": passives[SS], "extra_f": extra, "ratio": ratio,
            "boost_ss_v": island_vgs(tables, "ss_m40", t, c_drawn, w_main, vdd, vin_max, extra),
            "need_w_um": need_um, "tau_track_s": tau_w / w_main,
            "side_need_um": side_need, "held_side": "switch.held_boost_side_um" in t,
            "simulated": simulated(ROOT / t["switch.track_run"], ss_name), "simulated_csv": t["switch.track_run"],
            "simulated_corner": ss_name}


def in_bound(lines, name):
    """The Ron judged against a line's bound, the worse of ss at -40 and 85 C: its own, or the sum with the
    switches it shares the bound with."""
    def worst(entry):
        return max(entry["ron_ss_ohm"], entry["ron_hot_ohm"])
    return worst(lines[name]) + sum(worst(lines[other]) for other in lines[name].get("shared", []))


def switch_table(sizes, path="design/sizes.toml", simulated=None):
    """The switch table of the sizing note from design/sizes.toml's [switch.*]; a missing or garbled entry stops.

    simulated: {line: {"vgs_v", "ron_ohm"}} of a switch_track run at ss, -40 C, 1.62 V, printed beside the
    prediction; a line without one shows a dash."""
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
    simulated = simulated or {}
    unknown = sorted(set(simulated) - set(lines))
    if unknown:
        raise DesignError(f"simulated figures for {', '.join(unknown)}, which {path} has no [switch.*] for")
    rows = ["| Switch | Terminals | Kind | W/L (um) | Worst level (V) | Vgs (V) | Vgs simulated (V) | Vth (V) | "
            "Vgs - Vth (V) | Ron ss -40 C (ohm) | Ron ss -40 C simulated (ohm) | Ron ss 85 C (ohm) | Ron tt (ohm) | "
            "Transmission gate, same size, ss -40 C (ohm) | Bound (ohm) | |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, e in lines.items():
        judged = in_bound(lines, name)
        held = "met" if judged <= e["bound_ohm"] else "**over**"
        shared = f" (sum {judged:.0f})" if e.get("shared") else ""
        tg = "off" if e["tg_ron_ss_ohm"] > 1e6 else f"{e['tg_ron_ss_ohm']:.0f}"
        sim = simulated.get(name)
        sim_vgs, sim_ron = (f"{sim['vgs_v']:.3f}", f"{sim['ron_ohm']:.0f}") if sim else ("-", "-")
        rows.append(f"| {name.replace('_', ' ')} | {e['terminals']} | {e['kind']} | {e['w_um']:g}/{e['l_um']:g} | "
                    f"{e['level_v']:.2f} | {e['vgs_ss_v']:.3f} | {sim_vgs} | {e['vth_ss_v']:.3f} | "
                    f"{e['vgs_ss_v'] - e['vth_ss_v']:.3f} | {e['ron_ss_ohm']:.0f} | {sim_ron} | "
                    f"{e['ron_hot_ohm']:.0f}{shared} | {e['ron_tt_ohm']:.0f} | "
                    f"{tg} | {e['bound_ohm']:.0f}: {e['bound']} | {held} |")
    return rows
