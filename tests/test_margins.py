"""The margin plan: the bar, the worst point in any order, bad corners, and the plan against an ngspice op."""

import re

import pytest

from tolerant_fold import DesignError, benches, netlist, ngspice
from tolerant_fold.sizing import gmid_size, margins
from tolerant_fold.sizes import read_sizes
from conftest import ROOT

Margin = margins.Margin


def row(device, margin_mv, condition="tt", vout=0.6):
    return Margin(device, margin_mv * 1e-3, condition, vout, 1.1)


# BAR

def test_one_millivolt_inside_the_bar_passes_and_outside_fails():
    worst = margins.worst([row("M5", 51), row("M7", 49), row("M9", 50)])
    assert [r.device for r in margins.short(worst, 0.05)] == ["M7"]


def test_level_shifts_in_triode_are_not_judged():
    worst = margins.worst([row("MB7", -120), row("MB8", -200), row("M3", 49.9)])
    assert [r.device for r in margins.short(worst, 0.05)] == ["M3"]


def test_short_lists_least_first():
    worst = margins.worst([row("M3", 20), row("M5", -5), row("M9", 40)])
    assert [r.device for r in margins.short(worst, 0.05)] == ["M5", "M3", "M9"]


# WORST POINT

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_point_is_the_least_in_any_order(order):
    rows = [row("M5", 80, "tt", 1.2), row("M5", 57, "ss_1v62_85", 1.2), row("M5", 300, "ss_1v62_85", 0.6)]
    worst = margins.worst([rows[i] for i in order])
    assert (worst["M5"].condition, worst["M5"].vout_v) == ("ss_1v62_85", 1.2)


# BAD INPUT

@pytest.mark.parametrize("corner, message", [
    ('name = "c1"\nprocess = "tt"\nvdd = 1.8\n', "without name, process, vdd and temp"),
    ('name = "c1"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n', "no gm/ID tables"),
    ('name = "c1"\nprocess = "tt"\nvdd = 1.8\ntemp = 125\n', "no gm/ID tables at 125 C"),
])
def test_corner_the_tables_cannot_plan_stops(tmp_path, corner, message):
    limits = tmp_path / "x.limits.toml"
    limits.write_text(f"[[corner]]\n{corner}")
    with pytest.raises(DesignError, match=message):
        margins.conditions(limits)


def test_limits_without_corners_or_garbled_stop(tmp_path):
    limits = tmp_path / "x.limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(DesignError, match="no \\[\\[corner\\]\\]"):
        margins.conditions(limits)
    limits.write_text("[[corner]\nname = 1\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        margins.conditions(limits)


def test_the_specifications_corners_are_planned():
    found = margins.conditions(ROOT / "signoff/fc_ota.limits.toml")
    assert len(found) == 21 and {c.process for c in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {(c.vdd_v, c.temp_c) for c in found if c.name != "tt"} == {(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)}


@pytest.mark.parametrize("steps", ["[0.04, 0.02]", "[]", "[-0.01]", '"0.02"'])
def test_bad_allowance_steps_stop(tmp_path, steps):
    bad = tmp_path / "targets.toml"
    text = (ROOT / "design/targets.toml").read_text()
    bad.write_text(re.sub(r"^bias_allowance_top_v = .*$", f"bias_allowance_top_v = {steps}", text, flags=re.M))
    with pytest.raises(DesignError, match="headroom.bias_allowance_top_v"):
        gmid_size.read_targets(bad)


# PLAN AGAINST A SIMULATION

SS_1V62_85 = ("ss", 85, {"vdd": 1.62, "cload": 1e-12})


def test_planned_margins_match_an_ngspice_op_at_full_scale(tmp_path):
    """M6 at outp = 1.2 V and M7 at outn = 0.6 V (ota_swing at vin_d = +0.6 V, input CM 0.8 V), schematic at ss,
    1.62 V, 85 C, against the plan of M5 and M7 from the tables at 1.2 and 0.6 V. 15 mV apart at most: their
    margins there are some 60 mV, against 300 to 700 mV at the other output, so a swapped output or sense, or
    Vdsat counted twice, fails."""
    sizes_path = ROOT / "design/sizes.toml"
    sizes, devices, design = committed_design()
    cell = netlist.write("fc_ota", sizes_path, tmp_path)
    deck = benches.write("ota_swing", sizes_path, tmp_path).read_text()
    deck, count = re.subn(r"^\.param vin_cm=0\.8 vin_d=0$", ".param vin_cm=0.8 vin_d=0.6", deck, flags=re.M)
    assert count == 1
    op_bench = tmp_path / "swing_op.sp"
    op_bench.write_text(benches.op_deck(deck, {"M6": "pfet", "M7": "nfet"}, ("vds", "vdsat")))
    process, temp_c, params = SS_1V62_85
    values = ngspice.simulate(op_bench, [cell], process, temp_c, params, tmp_path / "op")
    simulated = {name: abs(values[f"vds_{name}"][-1]) - abs(values[f"vdsat_{name}"][-1]) for name in ("m6", "m7")}

    tables = gmid_size.Tables(ROOT / "build/gmid")
    n, p = tables("nfet", "ss_85"), tables("pfet", "ss_85")
    vx = sizes["ota"]["vcmi_v"] + sizes["ota"]["beta"] * (0.9 - 0.8)
    high = margins.operating_point(n, p, devices, design, 1.62, 1.2, vx)["devices"]["M5"]["margin_v"]
    low = margins.operating_point(n, p, devices, design, 1.62, 0.6, vx)["devices"]["M7"]["margin_v"]
    assert high == pytest.approx(simulated["m6"], abs=0.015), (high, simulated)
    assert low == pytest.approx(simulated["m7"], abs=0.015), (low, simulated)
    assert simulated["m6"] < 0.15 and simulated["m7"] < 0.15   # the point tests the edge, not deep saturation


def committed_design():
    sizes = read_sizes(ROOT / "design/sizes.toml")
    devices = {name: gmid_size.Device(name, d["kind"], d["role"], d["l_um"], d["wf_um"], d["nf"], d["id_a"])
               for name, d in sizes["device"].items()}
    ib = sizes["ota"]["ibias_a"]
    design = {"ibias_a": ib, **{key: round(sizes["device"][name]["id_a"] / ib)
                                for key, name in (("n_tail", "M0"), ("n3", "M3"), ("n4", "MB4"), ("n6", "MB6"))}}
    return sizes, devices, design


def test_committed_design_keeps_every_margin_at_both_full_scale_outputs():
    """The bar holds for design/sizes.toml at the 21 corners, both outputs and both input CM ends in hold."""
    sizes, devices, design = committed_design()
    targets = gmid_size.read_targets(ROOT / "design/targets.toml")
    beta, vcmi = sizes["ota"]["beta"], sizes["ota"]["vcmi_v"]
    vx = (vcmi - beta * (targets["vin_cm_max_v"] - targets["vout_cm_v"]),
          vcmi + beta * (targets["vout_cm_v"] - targets["vin_cm_min_v"]))
    rows = margins.margins(gmid_size.Tables(ROOT / "build/gmid"), devices, design,
                           margins.conditions(ROOT / "signoff/fc_ota.limits.toml"),
                           (targets["vout_min_v"], targets["vout_max_v"]), vx)
    assert margins.short(margins.worst(rows), targets["margin_v"]) == []
