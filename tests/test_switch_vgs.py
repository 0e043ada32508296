import re
from pathlib import Path

import pytest

from tolerant_fold import DesignError, ROOT, kit, netlist, ngspice
from tolerant_fold.sizes import read_sizes
from tolerant_fold.sizing import switches
from tolerant_fold.sizing import gmid_size
from tolerant_fold.sizing.gmid_size import LIMITS, Tables

SIZES = ROOT / "design/sizes.toml"
TABLES = ROOT / "build/gmid"
BAR = 0.05
CLOSE_NS, READ_NS = 6.0, 7.9


def passives_header(process, temp_c, vdd_v):
    """The kit's process section with the resistor and capacitor parameters that the specification's corner at
    these conditions runs with (the kit sets both low or both high), temperature and supply."""
    name, passives = switches.passive_corner(LIMITS, process, temp_c, vdd_v)
    level = {"nominal": "nom"}.get(passives, passives)
    base = Path(kit.model_library()).parent
    lines = [f".include {base}/continuous/parameters_res_{level}.spice",
             f".include {base}/continuous/parameters_cap_{level}.spice"]
    return ngspice.header(process, temp_c, {"vdd": vdd_v}) + "\n".join(lines) + "\n", name


def junctions():
    """Each device drawn as the netlist draws it and again without its junction, the junction's terminal swept
    from 1 to 2 ns over its swing on the island: MG2's drain 0 to 2.8 V over vss, MC's source 1.16 V under its
    well. Returns the lines and the charge measures."""
    n = {"kind": "nfet", "w_um": 2.0, "l_um": 0.15, "nf": 1}
    p = {"kind": "pfet", "w_um": 4.0, "l_um": 0.15, "nf": 1}
    drawn_n = netlist.device_line("JN1", "jd1 0 0 0", n)
    drawn_p = netlist.device_line("JP1", "jw1 jw1 js1 jw1", p)
    bare_n = re.sub(r" ad=\S+", " ad=0", re.sub(r" pd=\S+", " pd=0", drawn_n)).replace("XJN1 jd1", "XJN2 jd2")
    bare_p = re.sub(r" as=\S+", " as=0", re.sub(r" ps=\S+", " ps=0", drawn_p)).replace("XJP1 jw1 jw1 js1 jw1",
                                                                                      "XJP2 jw2 jw2 js2 jw2")
    lines = [drawn_n, bare_n, drawn_p, bare_p]
    for k in (1, 2):
        lines += [f"Vjd{k} jd{k} 0 pwl(0 0 1n 0 2n 2.8)", f"Vjs{k} js{k} 0 1.62",
                  f"Vjw{k} jw{k} 0 pwl(0 1.62 1n 1.62 2n 2.78)"]
    measures = [f"meas tran q{name}{k} integ i(vj{name}{k}) from=1n to=2n" for name in ("d", "s") for k in (1, 2)]
    measures += ["let junction_n = abs(qd1 - qd2)/(2.8*2)", "let junction_p = abs(qs1 - qs2)/(1.16*4)",
                 "print junction_n", "print junction_p"]
    return lines, measures


def boot_deck(levels):
    """Every level through its own boot_switch, the output held at the level through 1 kOhm until the close so
    that both terminals sit at it. The off phase lasts 5.5 ns after the supply ramp, so that MC has taken the top
    plate to VDD. The junction devices ride along on their own nodes."""
    header, _ = passives_header(*switches.SS)
    extra, measures = junctions()
    lines = [f"* boot_switch at {switches.SS[1]} C\n{header}{netlist.render('boot_switch', SIZES)}",
             "Vdd vdd 0 pwl(0 0 0.5n {vdd})",
             f"Vck ck 0 pwl(0 0 {CLOSE_NS - 0.03}n 0 {CLOSE_NS + 0.03}n {{vdd}})",
             f"Vckb ckb 0 pwl(0 0 0.5n {{vdd}} {CLOSE_NS - 0.03}n {{vdd}} {CLOSE_NS + 0.03}n 0)"] + extra
    for name, level in levels.items():
        lines += [f"Vin{name} in{name} 0 {level}", f"X{name} vdd 0 in{name} out{name} ck ckb g{name} boot_switch",
                  f"Cout{name} out{name} 0 0.5p", f"Rout{name} out{name} in{name} 1k"]
    lines += [".control", "option method=trap", f"tran 5p {READ_NS + 0.05}n"] + measures
    for name in levels:
        lines += [f"let boost_{name} = v(g{name}) - v(in{name})",
                  f"meas tran vgs_{name} find boost_{name} at={READ_NS}n",
                  f"meas tran top_{name} find v(x{name}.t) at={CLOSE_NS - 0.1}n"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def ron_deck(points, device):
    """The main switch alone at each (level, Vgs): VSB = level, VDS = 50 mV, Ron = VDS / ID."""
    header, _ = passives_header(*switches.SS)
    lines = [f"* ron\n{header}"]
    for name, (level, vgs) in points.items():
        lines += [f"Vs{name} s{name} 0 {level}", f"Vg{name} g{name} s{name} {vgs}", f"Vd{name} d{name} s{name} 0.05",
                  netlist.device_line(f"M{name}", f"d{name} g{name} s{name} 0", device)]
    lines += [".control", "op"] + [f"let ron_{name} = 0.05/abs(i(vd{name}))\nprint ron_{name}" for name in points]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Vgs at the end of the on phase by transient, then Ron by an operating point at that Vgs."""
    lines = read_sizes(SIZES)["switch"]
    levels = {name: lines[name]["level_v"] for name in ("input", "top_plate")}
    found = ngspice.values(ngspice.run(boot_deck(levels), tmp_path_factory.mktemp("boot")))
    vgs = {name: found[f"vgs_{name}"][0] for name in levels}
    device = read_sizes(SIZES)["device"]["SW_MS"]
    ron = ngspice.values(ngspice.run(ron_deck({n: (levels[n], vgs[n]) for n in levels}, device),
                                     tmp_path_factory.mktemp("ron")))
    figures = {name: {"vgs_v": vgs[name], "ron_ohm": ron[f"ron_{name}"][0], "top_v": found[f"top_{name}"][0]}
               for name in levels}
    return figures | {"junction_f_um": {kind: found[f"junction_{kind}"][0] for kind in ("n", "p")}}


@pytest.mark.parametrize("name", ["input", "top_plate"])
def test_predicted_vgs_and_ron_against_a_transient_then_an_operating_point(simulated, name):
    """boot_switch at ss, -40 C, 1.62 V with the specification's passives there: the switch table's Vgs and Ron
    (design/sizes.toml) within 5 % of a transient's Vgs at the end of the on phase and the Ron of an operating
    point of the main switch at that Vgs. The input switch at 1.3 V, the top-plate one at vcmi."""
    line = read_sizes(SIZES)["switch"][name]
    sim = simulated[name]
    assert sim["top_v"] == pytest.approx(switches.SS[2], abs=2e-3)  # the estimate's start: t at VDD
    assert line["vgs_ss_v"] == pytest.approx(sim["vgs_v"], rel=BAR)
    assert line["ron_ss_ohm"] == pytest.approx(sim["ron_ohm"], rel=BAR)


def test_the_old_count_misses_the_same_run(simulated):
    """Every part of the gate side counted to ground at its on-state Cgg, with the 10 fF allowance, on the same
    boot_switch: more than 5 % below the transient's Vgs, so the comparison above can fail."""
    sizes, t = read_sizes(SIZES), switches.read_targets(ROOT / "design/targets.toml")
    tables, level = Tables(TABLES), sizes["switch"]["input"]["level_v"]
    side = sizes["cap"]["SW_CB"]["w_um"]
    vdd = switches.SS[2]
    c_gate = switches.gate_load_f(tables, t, sizes["device"]["SW_MS"]["w_um"], level, t["switch.boost_ratio"] * vdd)
    old = switches.boosted_vgs(switches.MIM_F_UM2 * side * side, c_gate, vdd, level)
    assert old < (1 - BAR) * simulated["input"]["vgs_v"]


def test_the_island_prediction_tracks_the_capacitor():
    """island_vgs at the committed boost capacitor reproduces the table's Vgs, and a capacitor 10 % smaller lowers
    it: the table follows the capacitor, not a fixed aim."""
    sizes, t = read_sizes(SIZES), switches.read_targets(ROOT / "design/targets.toml")
    tables, line = Tables(TABLES), sizes["switch"]["input"]
    _, passives = switches.passive_corner(LIMITS, *switches.SS)
    c_boost = switches.mim_f(sizes["cap"]["SW_CB"]["w_um"], passives)
    args = (tables, "ss_m40", t)
    w_um = sizes["device"]["SW_MS"]["w_um"]
    assert switches.island_vgs(*args, c_boost, w_um, switches.SS[2], line["level_v"]) == pytest.approx(
        line["vgs_ss_v"], abs=1e-5)
    assert switches.island_vgs(*args, 0.9 * c_boost, w_um, switches.SS[2], line["level_v"]) < line["vgs_ss_v"] - 0.01


# JUNCTIONS

@pytest.mark.parametrize("kind", ["n", "p"])
def test_junction_figure_against_ngspice(simulated, kind):
    """The estimate's junction, per um of width over the swing, within 25 % of the kit's nfet drain (MG2) and pfet
    source (MC), from the same run."""
    assert simulated["junction_f_um"][kind] == pytest.approx(switches.JUNCTION_F_UM, rel=0.25)


# INPUTS

def test_targets_without_the_recorded_run_stop(tmp_path):
    text = (ROOT / "design/targets.toml").read_text()
    bad = tmp_path / "targets.toml"
    bad.write_text(re.sub(r"\ntrack_run = [^\n]*", "", text))
    with pytest.raises(DesignError, match="switch.track_run is missing"):
        switches.read_targets(bad)
    bad.write_text(re.sub(r"\ntrack_run = [^\n]*", "\ntrack_run = 3", text))
    with pytest.raises(DesignError, match="switch.track_run is missing or not a path"):
        switches.read_targets(bad)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('cap = "high"', 'cap = "highest"'), "cap 'highest' is not one of"),
    (lambda text: re.sub(r'name = "ss_1v62_m40"\nprocess = "ss"', 'name = "ss_1v62_m40"\nprocess = "sf"', text),
     "no corner at ss, -40 C, 1.62 V"),
])
def test_a_garbled_corner_stops(tmp_path, edit, message):
    text = LIMITS.read_text()
    bad = tmp_path / "limits.toml"
    bad.write_text(edit(text))
    assert bad.read_text() != text
    with pytest.raises(DesignError, match=message):
        switches.passive_corner(bad, *switches.SS)


def test_a_corner_without_passives_is_nominal():
    assert switches.passive_corner(LIMITS, "tt", 27, 1.8) == ("tt", "nominal")
    assert switches.passive_corner(LIMITS, *switches.SS) == ("ss_1v62_m40", "high")


# HELD BOOST CAPACITOR

def loads():
    """The switches' loads as `tolerant-fold size` hands them over, from the committed [ota]."""
    ota = read_sizes(SIZES)["ota"]
    targets = gmid_size.read_targets(ROOT / "design/targets.toml")
    return {"vcmi_v": ota["vcmi_v"], "vout_max_v": targets["vout_max_v"], "vout_min_v": targets["vout_min_v"],
            "cs_f": ota["cs_f"], "cx_f": ota["cs_f"] / ota["beta"] - ota["cs_f"],
            "c_out_f": targets["cload_f"] + targets["c_out_extra_f"], "c_out_extra_f": targets["c_out_extra_f"]}


def targets_with(tmp_path, held):
    text = (ROOT / "design/targets.toml").read_text()
    path = tmp_path / "targets.toml"
    path.write_text(re.sub(r"\nheld_boost_side_um = [^\n]*", "" if held is None else f"\nheld_boost_side_um = {held}",
                           text))
    return switches.read_targets(path)


def test_the_held_capacitor_is_drawn_and_the_aims_side_kept(tmp_path):
    tables = Tables(TABLES)
    free = switches.size(targets_with(tmp_path, None), tables, loads())
    held = switches.size(targets_with(tmp_path, free["caps"]["SW_CB"]["w_um"] + 2), tables, loads())
    assert held["caps"]["SW_CB"]["w_um"] == free["caps"]["SW_CB"]["w_um"] + 2
    assert held["side_need_um"] == free["caps"]["SW_CB"]["w_um"] and held["held_side"] and not free["held_side"]
    assert held["switches"]["input"]["vgs_ss_v"] > free["switches"]["input"]["vgs_ss_v"]


def test_a_held_capacitor_below_the_aim_stops(tmp_path):
    tables = Tables(TABLES)
    need = switches.size(targets_with(tmp_path, None), tables, loads())["caps"]["SW_CB"]["w_um"]
    switches.size(targets_with(tmp_path, need), tables, loads())
    with pytest.raises(DesignError, match="held_boost_side_um .* lies below"):
        switches.size(targets_with(tmp_path, need - 0.5), tables, loads())


def test_a_garbled_held_capacitor_stops(tmp_path):
    with pytest.raises(DesignError, match="held_boost_side_um"):
        targets_with(tmp_path, '"16"')
