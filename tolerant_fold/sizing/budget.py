"""The sizing's budgets as plain arithmetic: headroom, split, the tail's input CM (DR4) and the offset (DR7)."""

import math

from .. import DesignError
from ..files import number, read_toml

KEYS = [
    "supply.vdd_min_v", "supply.vdd_nom_v", "supply.vdd_max_v",
    "signal.vout_cm_v", "signal.vout_min_v", "signal.vout_max_v", "signal.vin_cm_min_v", "signal.vin_cm_max_v",
    "signal.cload_f", "signal.margin_v",
    "loop.cs_f", "loop.cp_ratio", "loop.c_out_extra_f", "loop.gain_aim_db", "loop.ugf_tt_hz", "loop.ugf_ss_hz",
    "current.gmid_pair_per_v", "current.i3_over_itail", "current.ibias_a",
    "tail.vdsat_tail_v", "tail.vds_trim_v",
    "offset.output_3sigma_aim_v", "offset.switch_share_v",
    "length.l_pair_um", "length.l_tail_um",
    "layout.finger_max_um", "layout.pair_units",
]


def read_numbers(path, keys=KEYS):
    """The targets' figures, each a number, with the orderings the budgets need; stops naming the file and key."""
    table = read_toml(path)
    targets = {key.rpartition(".")[2]: number(table, key, path, positive=key != "loop.gain_aim_db") for key in keys}
    if targets["vout_min_v"] >= targets["vout_cm_v"] or targets["vout_max_v"] <= targets["vout_cm_v"]:
        raise DesignError(f"{path}: signal.vout_min_v < vout_cm_v < vout_max_v does not hold")
    if targets["vdd_min_v"] > targets["vdd_nom_v"] or targets["vdd_nom_v"] > targets["vdd_max_v"]:
        raise DesignError(f"{path}: supply.vdd_min_v <= vdd_nom_v <= vdd_max_v does not hold")
    if targets["pair_units"] != int(targets["pair_units"]) or int(targets["pair_units"]) % 2:
        raise DesignError(f"{path}: layout.pair_units must be a whole even number")
    return targets


def headroom(t):
    """The budget at the lowest supply: each side's Vdsat sum, and the paper's 2:1 split redone for comparison."""
    top = t["vdd_min_v"] - t["vout_max_v"] - 2 * t["margin_v"]
    bottom = t["vout_min_v"] - 2 * t["margin_v"]
    if top <= 0 or bottom <= 0:
        raise DesignError(f"no headroom at {t['vdd_min_v']} V: top {top:.3f} V, bottom {bottom:.3f} V")
    # The reference paper's section IV.D: one budget over four devices, Vdsat(P) = 2 Vdsat(N).
    whole = t["vdd_min_v"] - (t["vout_max_v"] - t["vout_min_v"]) - 4 * t["margin_v"]
    paper_n = whole / 6
    return {
        "top_v": top, "bottom_v": bottom,
        "paper_whole_v": whole, "paper_n_v": paper_n, "paper_p_v": 2 * paper_n,
        "paper_top_needs_v": 4 * paper_n, "paper_fits": 4 * paper_n <= top and 2 * paper_n <= bottom,
    }


def split(room, allowance_top_v, allowance_bottom_v):
    """Each side's budget less the allowance for its cascode bias's spread, halved between its two devices."""
    top, bottom = room["top_v"] - allowance_top_v, room["bottom_v"] - allowance_bottom_v
    if top <= 0 or bottom <= 0:
        raise DesignError(f"bias allowances {allowance_top_v:.3f} and {allowance_bottom_v:.3f} V leave no headroom")
    return {"vdsat3_v": top / 2, "vdsat5_v": top / 2, "vdsat7_v": bottom / 2, "vdsat9_v": bottom / 2}


def vcmi_window(t, beta, need_vx_v):
    """vcmi, on a 10 mV step, that keeps the OTA's input CM in hold, vcmi + beta (vout_cm - vin_cm), at or above
    need_vx_v at the input CM that lowers it most (DR4); and the window of that input CM."""
    vcmi = math.ceil((need_vx_v + beta * (t["vin_cm_max_v"] - t["vout_cm_v"])) * 100 - 1e-9) / 100
    return {"need_vx_v": need_vx_v, "vcmi_v": vcmi,
            "vx_min_v": vcmi - beta * (t["vin_cm_max_v"] - t["vout_cm_v"]),
            "vx_max_v": vcmi + beta * (t["vout_cm_v"] - t["vin_cm_min_v"])}


def offset_parts_v(avt_v_um, gm_s, area_um2, kind, pair="M1"):
    """Input-referred sigma of each pair of devices: gm_k/gm_pair x Avt / sqrt(W L), Avt that of a pair's dVth."""
    return {name: gm_s[name] / gm_s[pair] * avt_v_um[kind[name]] / math.sqrt(area_um2[name]) for name in gm_s}


def output_3sigma_v(parts, beta, switch_share_v):
    """(3/beta) sqrt(sum of the parts squared) + the switches' share (DR7)."""
    return 3 / beta * math.sqrt(sum(value ** 2 for value in parts.values())) + switch_share_v


def greatest(parts):
    """The name of the greatest contribution; a tie goes to the first named."""
    if not parts:
        raise DesignError("no offset contribution to compare")
    return max(parts, key=lambda name: (parts[name], -list(parts).index(name)))
