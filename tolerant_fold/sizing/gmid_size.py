"""fc_ota sized from the headroom budget with the gm/ID tables, after the reference paper's Vdsat split."""

import dataclasses
import math

from .. import DesignError, ROOT
from ..files import read_toml
from ..gmid import PROCESSES, TEMPS_C
from ..gmid.lookup import open_table
from . import budget, margins
from .margins import vgs_at

FINGER_MIN_UM, FINGER_MAX_UM = 5.0, 7.0   # the tables' W bin (5 to 7 um, tables at 6 um)
GROWTH_STEPS = 40                         # offset: at most this many length steps
GROWTH = 1.1                              # each step multiplies the chosen device's L by this
L_MAX_UM = 4.0
BETA_PASSES = 20                          # fixed count of passes for beta, which depends on the pair's own Cgg
PREDICT_CORNERS = ("tt", "ss", "ff")      # at 27 C, the nominal supply: `tolerant-fold prove` checks them
LIMITS = ROOT / "signoff/fc_ota.limits.toml"   # the corners the margins are planned at


@dataclasses.dataclass
class Device:
    name: str
    kind: str            # "nfet" or "pfet"
    role: str
    l_um: float
    wf_um: float
    nf: int
    id_a: float
    vdsat_v: float = 0.0         # target Vdsat (0 where none)
    worst: str = ""              # the table corner that set its ID/W
    note: str = ""               # why no prediction, where there is none
    predict: dict = dataclasses.field(default_factory=dict)
    cell: str = "fc_ota"

    @property
    def w_um(self):
        return round(self.wf_um * self.nf, 4)

    @property
    def area_um2(self):
        return self.w_um * self.l_um


class Tables:
    """The 18 lookups, opened once; corner names as 'ss_85', 'tt_m40'."""

    def __init__(self, folder, kit_name=None):
        self.folder = folder
        self._open = {}
        self.kit_name = kit_name

    def __call__(self, kind, corner):
        if (kind, corner) not in self._open:
            process, temp = corner.split("_")
            temp_c = -int(temp[1:]) if temp.startswith("m") else int(temp)
            self._open[kind, corner] = open_table(self.folder, kind, process, temp_c, self.kit_name)
        return self._open[kind, corner]


def corner_names():
    return [f"{p}_{'m' + str(-t) if t < 0 else t}" for p in PROCESSES for t in TEMPS_C]


def density_for_vdsat(tables, kind, vdsat_v, l_um, vds_v, vsb_v):
    """The least ID/W over the table corners at which Vdsat reaches vdsat_v, and that corner."""
    found = []
    for corner in corner_names():
        lookup = tables(kind, corner)
        vgs = vgs_at(lookup, "vdsat_v", vdsat_v, l_um, vds_v, vsb_v)
        found.append((lookup.value("id_w_a_um", l_um, vgs, *margins.on_grid(lookup, vds_v, vsb_v)), corner))
    return min(found)


def fingers(unit_w_um):
    """(fingers, finger width) of one unit: fingers of 5 to 7 um; a unit under 5 um is widened to 5 um."""
    nf = max(1, math.ceil(unit_w_um / FINGER_MAX_UM - 1e-9))
    return nf, round(max(unit_w_um / nf, FINGER_MIN_UM), 2)


def shaped(name, kind, role, l_um, id_a, density, units=1, unit_nf_step=1, vdsat_v=0.0, worst=""):
    """A device of `units` equal units (a mirror's units each carry id_a / units) at most at this ID/W."""
    unit_nf, wf = fingers(id_a / units / density)
    unit_nf = unit_nf_step * math.ceil(unit_nf / unit_nf_step)
    return Device(name, kind, role, round(l_um, 2), wf, unit_nf * units, id_a, vdsat_v, worst)


def size_for_vdsat(tables, name, kind, role, l_um, id_a, vdsat_v, vds_v, vsb_v, units=1):
    density, worst = density_for_vdsat(tables, kind, vdsat_v, l_um, vds_v, vsb_v)
    return shaped(name, kind, role, l_um, id_a, density, units, 1, vdsat_v, worst)


def gain_db(pred):
    """A = gm1 Rout from predicted devices at one corner (tolerant_fold.hand_gain's formula)."""
    from ..hand_gain import gain_db as hand
    return hand({name.lower(): {"gm": p["gm_s"], "gds": p["gds_s"], "gmbs": 0.0, "id": p["id_a"]}
                 for name, p in pred.items()})


def read_mismatch(folder):
    path = folder / "mismatch.toml"
    table = read_toml(path)
    try:
        return {kind: float(table[kind]["avt_mv_um"]) * 1e-3 for kind in ("nfet", "pfet")}
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{path}: no avt_mv_um for nfet and pfet") from None


def size(t, tables_dir, kit_name=None, limits=LIMITS):
    """Every device's W, L, fingers and current, the budgets, and each device's predicted figures and margins.

    The headroom set aside for the cascode biases' spread starts at the first step and grows on the side (top or
    bottom) that leaves a device under the margin bar, a fixed count of times; the last sizing is kept."""
    tables = Tables(tables_dir, kit_name)
    avt = read_mismatch(tables_dir)
    corners = margins.conditions(limits)
    steps_top, steps_bottom = t["bias_allowance_top_v"], t["bias_allowance_bottom_v"]
    top = bottom = 0
    trade = []
    for _ in range(len(steps_top) + len(steps_bottom)):
        result = size_with_allowance(t, tables, avt, corners, steps_top[top], steps_bottom[bottom])
        trade.append(result["trade_row"])
        short = {row.device for row in result["short"]}
        grow_top = bool(short & TOP_DEVICES) and top + 1 < len(steps_top)
        grow_bottom = bool(short & BOTTOM_DEVICES) and bottom + 1 < len(steps_bottom)
        if not (grow_top or grow_bottom):
            break
        top, bottom = top + grow_top, bottom + grow_bottom
    result["trade"] = trade
    return result


TOP_DEVICES = {"M3", "M5", "MB1", "MB2", "MB3", "MB4", "MB7"}    # set by the split above the output
BOTTOM_DEVICES = {"M7", "M9", "MB5", "MB6", "MB8"}               # and below it
BALANCE_STEPS = 12                                           # bisection steps of a level shift's length
PAIR_VDS_V, PAIR_VSB_V = 1.0, 0.4                            # the pair's bias for its gm/ID, density and Cgg
ORDER = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10",
         "MB0", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8")


def size_with_allowance(t, tables, avt, corners, allowance_top_v, allowance_bottom_v):
    """One sizing at the given allowances for the cascode biases' spread, with its predictions and margins."""
    # budgets, pair and currents
    room = budget.headroom(t)
    split = budget.split(room, allowance_top_v, allowance_bottom_v)
    window = drain_window(t, split, allowance_top_v, allowance_bottom_v)
    loop = pair_and_currents(t, tables)

    # lengths, then offset
    shapes = device_shapes(t, tables, split, window, loop)
    (l5, l3, ln), tried, aim_met = lengths_for_gain(t, tables, shapes, window)
    core = {"M1": shapes["M1"](t["l_pair_um"]), "M3": shapes["M3"](l3), "M9": shapes["M9"](ln)}
    core, beta, steps, (total, parts) = grow_for_offset(t, tables, avt, shapes, core, loop)
    m3, m5, m7, m9 = core["M3"], shapes["M5"](l5), shapes["M7"](ln), core["M9"]

    # tail, mirrors and cascode biases
    m0, tail = tail_and_vcmi(t, tables, core["M1"], loop, beta)
    devices, design = bias_mirrors(t, loop, m0, core | {"M5": m5, "M7": m7})
    vx = (tail["vx_min_v"], tail["vx_max_v"])
    devices, design = cascode_biases(t, tables, corners, devices, design, vx[0])
    listed = [devices[name] for name in ORDER]

    # predictions and margins
    plans = predict(t, tables, devices, design, listed, tail["vcmi_v"])
    least = margins.worst(margins.margins(tables, devices, design, corners, (t["vout_min_v"], t["vout_max_v"]), vx))
    tt = plans["tt"]["devices"]
    gain_tt = gain_db({k: tt[k] for k in ("M1", "M3", "M5", "M7", "M9")})
    ib, i1, i3 = t["ibias_a"], loop["i1_a"], loop["i3_a"]
    return {
        "devices": listed, "headroom": room, "split": split, "tail": tail, "beta": beta, "cs_f": loop["cs_f"],
        "cp_f": loop["cp_f"], "ibias_a": ib, "itail_a": 2 * i1, "i1_a": i1, "icasc_a": loop["icasc_a"], "i3_a": i3,
        "gm1_s": loop["gm1_s"], "gmid_pair_ss_per_v": loop["gmid_ss_per_v"], "vsd3_v": window["vsd3_v"],
        "vds9_v": window["vds9_v"], "lengths_tried": tried,
        "lengths": {"l_pcasc_um": l5, "l_psrc_um": l3, "l_n_um": ln}, "gain_aim_met": aim_met,
        "offset_3sigma_v": total, "offset_parts_v": parts, "offset_steps": steps, "avt_v_um": avt, "plans": plans,
        "gain_tt_db": gain_tt, "margins": least, "short": margins.short(least, t["margin_v"]), "corners": corners,
        "margin_bar_v": t["margin_v"],
        "supply_current_a": 2 * i3 + ib + devices["MB4"].id_a + devices["MB6"].id_a + ib,
        "trade_row": {"allowance_top_v": allowance_top_v, "allowance_bottom_v": allowance_bottom_v,
                      "vdsat3_v": split["vdsat3_v"], "vdsat7_v": split["vdsat7_v"], "w3_um": m3.w_um,
                      "w5_um": m5.w_um, "w7_um": m7.w_um, "w9_um": m9.w_um, "gain_tt_db": gain_tt,
                      "least_top": min((least[n] for n in least if n in TOP_DEVICES), key=lambda r: r.margin_v),
                      "least_bottom": min((least[n] for n in least if n in BOTTOM_DEVICES), key=lambda r: r.margin_v)},
    }


def drain_window(t, split, allowance_top_v, allowance_bottom_v):
    """M3/M4's Vsd and M9/M10's Vds in the middle of their windows: the points their densities are read at."""
    return {"vsd3_v": split["vdsat3_v"] + t["margin_v"] + allowance_top_v / 2,
            "vds9_v": split["vdsat9_v"] + t["margin_v"] + allowance_bottom_v / 2}


def pair_and_currents(t, tables):
    """The pair's gm/ID at tt, its gm from the unity-gain frequency at ss (every ss table), beta with its Cgg, and
    the branch currents in whole multiples of the master current."""
    l1, ib = t["l_pair_um"], t["ibias_a"]
    n_tt = tables("nfet", "tt_27")
    vgs1 = n_tt.vgs_for_gm_id(t["gmid_pair_per_v"], l1, PAIR_VDS_V, PAIR_VSB_V)
    density1 = n_tt.value("id_w_a_um", l1, vgs1, PAIR_VDS_V, PAIR_VSB_V)
    gmid_ss = min(tables("nfet", c).value("gm_id_per_v", l1, vgs_at(tables("nfet", c), "id_w_a_um", density1, l1,
                                                                     PAIR_VDS_V, PAIR_VSB_V), PAIR_VDS_V, PAIR_VSB_V)
                  for c in corner_names() if c.startswith("ss"))
    cs, cp = t["cs_f"], t["cp_ratio"] * t["cs_f"]
    beta, i1 = 0.75, 0.0
    for _ in range(BETA_PASSES):
        cl_eff = t["cload_f"] + t["c_out_extra_f"] + (1 - beta) * cs
        gm1_ss, gm1_tt = (2 * math.pi * t[key] * cl_eff / beta for key in ("ugf_ss_hz", "ugf_tt_hz"))
        i1_need = max(gm1_ss / gmid_ss, gm1_tt / t["gmid_pair_per_v"])
        n_tail = 2 * max(1, math.ceil(i1_need / ib - 1e-9))   # Itail in whole multiples of 2 ib
        i1 = n_tail * ib / 2
        gm1 = max(gm1_ss, gm1_tt)
        cgg1 = n_tt.value("cgg_w_f_um", l1, vgs1, PAIR_VDS_V, PAIR_VSB_V) * i1 / density1
        beta = cs / (cs + cp + cgg1)
    n3 = max(1, math.ceil(t["i3_over_itail"] * n_tail - 1e-9))  # I3 >= 1.2 Itail: no cascode off when fully steered
    return {"beta": beta, "cs_f": cs, "cp_f": cp, "gm1_s": gm1, "gmid_ss_per_v": gmid_ss, "i1_a": i1,
            "n_tail": n_tail, "n3": n3, "i3_a": n3 * ib, "icasc_a": n3 * ib - i1}


def memo(shape):
    """shape(l_um) made once a length; every call gets a copy of its own, without predictions."""
    found = {}

    def at(l_um):
        if l_um not in found:
            found[l_um] = shape(l_um)
        return dataclasses.replace(found[l_um], predict={})
    return at


def device_shapes(t, tables, split, window, loop):
    """{name: shape(l_um)} of M1, M3, M5, M7 and M9, each at its Vdsat target (M1 at its gm/ID)."""
    margin, vsd3_v, vds9_v = t["margin_v"], window["vsd3_v"], window["vds9_v"]
    i3, icasc = loop["i3_a"], loop["icasc_a"]

    def pair(l_um):
        lookup = tables("nfet", "tt_27")
        vgs = lookup.vgs_for_gm_id(t["gmid_pair_per_v"], l_um, PAIR_VDS_V, PAIR_VSB_V)
        return shaped("M1", "nfet", "input pair", l_um, loop["i1_a"],
                      lookup.value("id_w_a_um", l_um, vgs, PAIR_VDS_V, PAIR_VSB_V),
                      unit_nf_step=2 * int(t["pair_units"]), worst="tt_27 (gm/ID)")

    def source(l_um):
        return size_for_vdsat(tables, "M3", "pfet", "PMOS source", l_um, i3, split["vdsat3_v"], vsd3_v, 0.0,
                              loop["n3"])

    def cascode_p(l_um):
        return size_for_vdsat(tables, "M5", "pfet", "PMOS cascode", l_um, icasc, split["vdsat5_v"],
                              split["vdsat5_v"] + margin, vsd3_v)

    def cascode_n(l_um):
        return size_for_vdsat(tables, "M7", "nfet", "NMOS cascode", l_um, icasc, split["vdsat7_v"],
                              split["vdsat7_v"] + margin, vds9_v)

    def sink(l_um):
        return size_for_vdsat(tables, "M9", "nfet", "NMOS sink (cmfb)", l_um, icasc, split["vdsat9_v"], vds9_v, 0.0)

    return {"M1": memo(pair), "M3": memo(source), "M5": memo(cascode_p), "M7": memo(cascode_n), "M9": memo(sink)}


def lengths_for_gain(t, tables, shapes, window):
    """((l5, l3, ln), every set tried with its gain, whether one met the aim): the first set, shortest M5, then M3,
    then NMOS lengths first, whose predicted gain at tt meets the aim."""
    m1 = shapes["M1"](t["l_pair_um"])
    chosen, tried, predicted = None, [], {}

    def branch(name, device):
        key = (name, device.l_um)
        if key not in predicted:
            predicted[key] = branch_prediction(tables, {name: device}, "tt_27", t["vdd_nom_v"], window["vsd3_v"],
                                               window["vds9_v"], t["vout_cm_v"])[name]
        return predicted[key]

    for l5 in t["l_pcasc_choices_um"]:
        for l3 in t["l_psrc_choices_um"]:
            for ln in t["l_n_choices_um"]:
                devices = {"M1": m1, "M3": shapes["M3"](l3), "M5": shapes["M5"](l5), "M7": shapes["M7"](ln),
                           "M9": shapes["M9"](ln)}
                a_db = gain_db({name: branch(name, device) for name, device in devices.items()})
                tried.append((l5, l3, ln, a_db))
                if chosen is None and a_db >= t["gain_aim_db"]:
                    chosen = (l5, l3, ln)
    aim_met = chosen is not None
    if not aim_met:  # kept going with the best: the gain row then fails in the benches, where it is judged
        chosen = max(tried, key=lambda row: row[3])[:3]
    return chosen, tried, aim_met


def grow_for_offset(t, tables, avt, shapes, core, loop):
    """Offset (DR7): the greatest contributor of core (M1, M3, M9) lengthened, W following at its ID/W, until the
    aim is met. Returns core, beta (M1's Cgg moves it), the count of steps and the last offset_3sigma_v."""
    core, beta, steps = dict(core), loop["beta"], 0
    n_tt = tables("nfet", "tt_27")
    while True:
        offset = offset_3sigma_v(t, avt, beta, core, tables)
        if offset[0] <= t["output_3sigma_aim_v"]:
            return core, beta, steps, offset
        if steps == GROWTH_STEPS:
            raise DesignError(f"offset aim {t['output_3sigma_aim_v'] * 1e3:.2f} mV not reached in {GROWTH_STEPS} "
                              f"steps ({offset[0] * 1e3:.2f} mV)")
        worst = budget.greatest(offset[1])
        core[worst] = shapes[worst](min(round(core[worst].l_um * GROWTH, 2), L_MAX_UM))
        if worst == "M1":
            m1 = core["M1"]
            vgs1 = n_tt.vgs_for_gm_id(t["gmid_pair_per_v"], m1.l_um, PAIR_VDS_V, PAIR_VSB_V)
            cgg1 = n_tt.value("cgg_w_f_um", m1.l_um, vgs1, PAIR_VDS_V, PAIR_VSB_V) * m1.w_um
            beta = loop["cs_f"] / (loop["cs_f"] + loop["cp_f"] + cgg1)
        steps += 1


def tail_and_vcmi(t, tables, m1, loop, beta):
    """Tail at ss, -40 C (DR4): M0, and vcmi so that the tail keeps vdsat_tail + the trim switch's Vds at the
    lowest input CM."""
    margin = t["margin_v"]
    m0 = size_for_vdsat(tables, "M0", "nfet", "tail", t["l_tail_um"], 2 * loop["i1_a"], t["vdsat_tail_v"],
                        t["vdsat_tail_v"] + margin, 0.0, loop["n_tail"])
    tail_v = t["vdsat_tail_v"] + t["vds_trim_v"] + margin
    vgs1_cold = vgs_at(tables("nfet", "ss_m40"), "id_w_a_um", loop["i1_a"] / m1.w_um, m1.l_um, PAIR_VDS_V,
                       tail_v)  # with body effect at VSB = tail
    return m0, budget.vcmi_window(t, beta, vgs1_cold + tail_v) | {"vgs1_ss_m40_v": vgs1_cold}


def bias_mirrors(t, loop, m0, core):
    """Bias (DR1): one unit of each mirror carries the master current ib; M2 to M10 copy the half of core (M1, M3,
    M5, M7, M9). Returns the devices and the design's multiples."""
    ib, n_tail, n3 = t["ibias_a"], loop["n_tail"], loop["n3"]
    m1, m3, m5, m7, m9 = (core[name] for name in ("M1", "M3", "M5", "M7", "M9"))
    mb0 = dataclasses.replace(m0, name="MB0", role="master diode (vbn)", nf=m0.nf // n_tail, id_a=ib,
                              worst="a unit of M0")
    mb1 = dataclasses.replace(mb0, name="MB1", role="vbp branch sink")
    mb2 = dataclasses.replace(m3, name="MB2", role="PMOS diode (vbp)", nf=m3.nf // n3, id_a=ib,
                              worst="a unit of M3")
    m2, m4, m6, m8, m10 = (dataclasses.replace(d, name=n) for d, n in
                           ((m1, "M2"), (m3, "M4"), (m5, "M6"), (m7, "M8"), (m9, "M10")))
    devices = {d.name: d for d in (m0, m1, m2, m3, m4, m5, m6, m7, m8, m9, m10, mb0, mb1, mb2)}
    devices |= {"MB3": mb0, "MB5": mb2}   # units, until the stacks' currents are known
    return devices, {"ibias_a": ib, "n_tail": n_tail, "n3": n3}


def cascode_biases(t, tables, corners, devices, design, vx_v):
    """Cascode biases (Sooch): a diode replica of each cascode, at its length and current density, so its Vgs
    follows the cascode's over temperature and body effect, over a triode level shift whose length leaves the
    stack's two devices equal least margins over the corners; MB3 and MB5 then carry the replicas' currents."""
    ib = design["ibias_a"]
    top = balanced_stack(tables, corners, devices, design, "top", devices["M5"], ("M3", "M5"), t["vout_max_v"],
                         vx_v, ib)
    devices, design = devices | top["devices"], design | {"n4": top["multiple"]}
    bottom = balanced_stack(tables, corners, devices, design, "bottom", devices["M7"], ("M9", "M7"), t["vout_min_v"],
                            vx_v, ib)
    devices, design = devices | bottom["devices"], design | {"n6": bottom["multiple"]}
    mb0, mb2 = devices["MB0"], devices["MB2"]
    devices["MB3"] = dataclasses.replace(mb0, name="MB3", role="vbpc branch sink", nf=mb0.nf * design["n4"],
                                         id_a=devices["MB4"].id_a)
    devices["MB5"] = dataclasses.replace(mb2, name="MB5", role="vbnc branch source", nf=mb2.nf * design["n6"],
                                         id_a=devices["MB6"].id_a)
    return devices, design


def predict(t, tables, devices, design, listed, vcmi_v):
    """The planned operating point at tt, ss and ff (27 C, the nominal supply); each device of listed takes its
    half's figures there as its predictions, unless it has a note saying why not."""
    plans = {}
    for process in PREDICT_CORNERS:
        n, p = tables("nfet", f"{process}_27"), tables("pfet", f"{process}_27")
        plans[process] = margins.operating_point(n, p, devices, design, t["vdd_nom_v"], t["vout_cm_v"], vcmi_v)
    for device in listed:  # a fresh dict each: dataclasses.replace above shares the field's object
        twin = margins.HALF_OF.get(device.name, device.name)
        device.predict = {} if device.note else {c: plans[c]["devices"][twin] for c in PREDICT_CORNERS}
    return plans


STACK_MULTIPLES = (1, 2, 3, 4)     # a cascode bias stack may take this many master currents
SHIFT_L_UM = (0.5, 4.0)            # the level shift's length is sought in this range, on one 5 um finger
STACKS = {"top": ("MB4", "MB7", "pfet", "PMOS cascode replica (vbpc)", "vbpc level shift (triode)", "n4"),
          "bottom": ("MB6", "MB8", "nfet", "NMOS cascode replica (vbnc)", "vbnc level shift (triode)", "n6")}


def replica(name, kind, role, cascode, multiple, ib):
    """A diode at the cascode's length and current density carrying `multiple` master currents, or None where
    no count of 5 to 7 um fingers gives that width."""
    width = multiple * ib * cascode.w_um / cascode.id_a
    nf = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    if width / nf < FINGER_MIN_UM - 1e-9:
        return None
    return Device(name, kind, role, cascode.l_um, round(width / nf, 2), nf, multiple * ib)


def balanced_stack(tables, corners, devices, design, side, cascode, stack, vout_v, vx_v, ib):
    """The replica and level shift of one cascode bias: the fewest master currents whose shift, between the
    lengths of SHIFT_L_UM, can give stack[0] (which a longer shift helps) and stack[1] (which it squeezes) equal
    least margins; bisection on the length, a fixed count. Where no count of currents can, the last one's best end."""
    name, shift_name, kind, role, shift_role, key = STACKS[side]

    def least(diode, l_um):
        shift = Device(shift_name, kind, shift_role, round(l_um, 3), FINGER_MIN_UM, 1, diode.id_a)
        trial = devices | {name: diode, shift_name: shift}
        try:
            rows = margins.margins(tables, trial, design | {key: round(diode.id_a / ib)}, corners, (vout_v,),
                                   (vx_v,), stack, sides=(side,))
        except DesignError:  # the shift device cannot carry the current within its range: far too long
            return math.inf, -math.inf
        found = margins.worst(rows)
        return found[stack[0]].margin_v, found[stack[1]].margin_v

    chosen = None
    for multiple in STACK_MULTIPLES:
        diode = replica(name, kind, role, cascode, multiple, ib)
        if diode is None:
            continue
        low, high = (math.log(v) for v in SHIFT_L_UM)
        short_end, long_end = least(diode, SHIFT_L_UM[0]), least(diode, SHIFT_L_UM[1])
        chosen = (diode, SHIFT_L_UM[1] if long_end[0] < long_end[1] else SHIFT_L_UM[0])
        if not short_end[0] <= short_end[1] or not long_end[0] >= long_end[1]:
            continue
        for _ in range(BALANCE_STEPS):
            middle = (low + high) / 2
            helped, squeezed = least(diode, math.exp(middle))
            low, high = (middle, high) if helped < squeezed else (low, middle)
        chosen = (diode, math.exp((low + high) / 2))
        break
    if chosen is None:
        raise DesignError(f"{name}: no replica of {cascode.name} on 5 to 7 um fingers at up to "
                          f"{STACK_MULTIPLES[-1]} master currents")
    diode, l_um = chosen
    return {"multiple": round(diode.id_a / ib),
            "devices": {name: diode, shift_name: Device(shift_name, kind, shift_role, round(l_um, 2), FINGER_MIN_UM,
                                                        1, diode.id_a)}}


def offset_3sigma_v(t, avt, beta, devices, tables):
    """Output 3 sigma: (3/beta) sqrt(s1^2 + (gm3/gm1 s3)^2 + (gm9/gm1 s9)^2) + the switches' share (DR7).

    s of a pair is Avt / sqrt(W L), Avt from the engine's pair runs (the sigma of a pair's dVth already)."""
    gm = {}
    for name, device in devices.items():
        lookup = tables(device.kind, "tt_27")
        vgs = vgs_at(lookup, "id_w_a_um", device.id_a / device.w_um, device.l_um, 0.5, 0.0)
        gm[name] = lookup.value("gm_id_per_v", device.l_um, vgs, 0.5, 0.0) * device.id_a
    parts = budget.offset_parts_v(avt, gm, {n: d.area_um2 for n, d in devices.items()},
                                  {n: d.kind for n, d in devices.items()})
    return budget.output_3sigma_v(parts, beta, t["switch_share_v"]), parts


def branch_prediction(tables, devices, corner, vdd, vsd3_v, vds9_v, vout_v):
    """Predicted ID, gm, gds of M1, M3, M5, M7, M9 at a balanced output with the planned Vsd3 and Vds9."""
    at = {}
    for name, vds, vsb in (("M1", vdd - vsd3_v - 0.4, 0.4), ("M3", vsd3_v, 0.0),
                           ("M5", vdd - vsd3_v - vout_v, vsd3_v), ("M7", vout_v - vds9_v, vds9_v),
                           ("M9", vds9_v, 0.0)):
        if name not in devices:
            continue
        d = devices[name]
        lookup = tables(d.kind, corner)
        at[name] = margins.figures(lookup, d, margins.vgs_for(lookup, d, d.id_a, vds, vsb), vds, vsb)
    return at


CHOICES = ("l_pcasc_choices_um", "l_psrc_choices_um", "l_n_choices_um")


def read_targets(path):
    """design/targets.toml for the gm/ID sizing: the figures, and [length] lists of lengths to try."""
    targets = budget.read_numbers(path)
    if targets["finger_max_um"] != FINGER_MAX_UM:
        raise DesignError(f"{path}: layout.finger_max_um must be {FINGER_MAX_UM:g}: fingers stay in the tables' W bin")
    lengths = read_toml(path).get("length", {})
    for key in CHOICES:
        values = lengths.get(key)
        if (not isinstance(values, list) or not values
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and 0.15 <= v <= L_MAX_UM
                           for v in values)):
            raise DesignError(f"{path}: length.{key} must be a list of lengths from 0.15 to {L_MAX_UM:g} um")
        targets[key] = [float(v) for v in values]
    headroom = read_toml(path).get("headroom", {})
    for key in ("bias_allowance_top_v", "bias_allowance_bottom_v"):
        steps = headroom.get(key)
        if (not isinstance(steps, list) or not steps
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v >= 0 for v in steps)
                or any(b <= a for a, b in zip(steps, steps[1:]))):
            raise DesignError(f"{path}: headroom.{key} must be a rising list of voltages from 0")
        targets[key] = [float(v) for v in steps]
    return targets
