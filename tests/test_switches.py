import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from tolerant_fold import DesignError, ROOT, benches, kit, netlist, ngspice
from tolerant_fold.sizing import block, switches
from tolerant_fold.sizing.gmid_size import Device, Tables
from tolerant_fold.sizes import read_sizes

CASES = Path(__file__).parent / "cases/switch_model"
SIZES = ROOT / "design/sizes.toml"
GMID = ROOT / "build/gmid"


def sizes_text():
    return SIZES.read_text()


# SWITCH TABLE

def test_switch_table_has_a_line_per_switch():
    rows = switches.switch_table(read_sizes(SIZES))
    assert len(rows) == 2 + len(read_sizes(SIZES)["switch"])
    assert all(row.endswith("| met |") for row in rows[2:])


def test_switch_table_stops_on_a_missing_entry(tmp_path):
    text = re.sub(r"(\[switch\.flip\][^\[]*?)ron_ss_ohm = [^\n]*\n", r"\1", sizes_text(), count=1, flags=re.S)
    assert text != sizes_text()
    with pytest.raises(DesignError, match="switch.flip.ron_ss_ohm is missing"):
        switches.switch_table(tomllib.loads(text))


def test_switch_table_stops_on_a_garbled_number(tmp_path):
    text = re.sub(r"(\[switch\.input\][^\[]*?ron_hot_ohm = )[^\n]*", r'\1"9x1"', sizes_text(), count=1, flags=re.S)
    with pytest.raises(DesignError, match="switch.input.ron_hot_ohm is missing or not a number"):
        switches.switch_table(tomllib.loads(text))


def test_switch_table_stops_on_a_device_it_does_not_know():
    sizes = tomllib.loads(sizes_text())
    sizes["switch"]["flip"]["device"] = "SW_NONE"
    with pytest.raises(DesignError, match="SW_NONE"):
        switches.switch_table(sizes)


def line(ss, hot, bound, shared=()):
    return {"terminals": "a to b", "kind": "bootstrapped", "device": "SW_MS", "w_um": 10.0, "l_um": 0.15,
            "level_v": 1.0, "vgs_ss_v": 1.4, "vth_ss_v": 0.9, "ron_ss_ohm": ss, "ron_hot_ohm": hot,
            "ron_tt_ohm": 50.0, "tg_ron_ss_ohm": 1e3, "bound_ohm": bound, "bound": "b", "shared": list(shared)}


@pytest.mark.parametrize("ss, hot", [(100.0, 130.0), (130.0, 100.0)])
def test_the_worse_temperature_is_judged_in_either_order(ss, hot):
    sizes = {"device": {"SW_MS": {}}, "switch": {"one": line(ss, hot, 130.0)}}
    assert switches.switch_table(sizes)[2].endswith("| met |")
    sizes["switch"]["one"]["bound_ohm"] = 129.9
    assert switches.switch_table(sizes)[2].endswith("| **over** |")


def test_a_shared_bound_is_judged_on_the_sum():
    sizes = {"device": {"SW_MS": {}}, "switch": {"a": line(100.0, 120.0, 200.0, ["b"]), "b": line(80.0, 79.0, 200.0, ["a"])}}
    rows = switches.switch_table(sizes)
    assert all(row.endswith("| met |") and "(sum 200)" in row for row in rows[2:])
    sizes["switch"]["b"]["ron_ss_ohm"] = 80.1
    assert all(row.endswith("| **over** |") for row in switches.switch_table(sizes)[2:])


# BOOST

def test_boost_capacitor_meets_its_ratio_and_no_less():
    c_gate, vdd, level = 40e-15, 1.62, 1.3
    c_boost = switches.boost_cap_f(c_gate, vdd, level, 0.85)
    assert switches.boosted_vgs(c_boost, c_gate, vdd, level) == pytest.approx(0.85 * vdd, rel=1e-12)
    assert switches.boosted_vgs(0.99 * c_boost, c_gate, vdd, level) < 0.85 * vdd
    # by hand: 40 fF x (1.377 + 1.3) / 0.243 = 440.7 fF
    assert c_boost == pytest.approx(40e-15 * (0.85 * 1.62 + 1.3) / (0.15 * 1.62), rel=1e-12)
    assert 440e-15 < c_boost < 441e-15


def test_committed_main_switch_keeps_the_finger_bin():
    ms = read_sizes(SIZES)["device"]["SW_MS"]
    assert 5.0 <= ms["wf_um"] <= 7.0 and ms["nf"] * ms["wf_um"] == pytest.approx(ms["w_um"])


def test_targets_out_of_range_stop(tmp_path):
    text = (ROOT / "design/targets.toml").read_text()
    bad = tmp_path / "targets.toml"
    bad.write_text(text.replace("boost_ratio = 0.85", "boost_ratio = 1.2"))
    with pytest.raises(DesignError, match="boost_ratio"):
        switches.read_targets(bad)
    bad.write_text(text.replace("mi_w_um = 1.0", 'mi_w_um = "one"'))
    with pytest.raises(DesignError, match="boot.mi_w_um is missing or not a number"):
        switches.read_targets(bad)


# RON FROM THE TABLES AGAINST NGSPICE

def test_table_ron_against_an_ngspice_operating_point(tmp_path):
    """One switch device at ss, -40 C, VGS 1.38 V, VSB 1.3 V, VDS 50 mV: the lookup's Ron within 3 %."""
    w_um, nf, vgs, vsb = 19.29, 3, 1.38, 1.3
    looked_up = switches.ron_ohm(Tables(ROOT / "build/gmid")("nfet", "ss_m40"), w_um, 0.15, vgs, vsb)
    device = netlist.device_line("M", "d g s b", {"kind": "nfet", "w_um": w_um, "l_um": 0.15, "nf": nf})
    deck = (f"* ron\n{ngspice.header('ss', -40, {})}Vs s 0 {vsb}\nVg g s {vgs}\nVd d s 0.05\nVb b 0 0\n{device}\n"
            ".control\nop\nlet ron = 0.05/abs(i(vd))\nprint ron\n.endc\n.end\n")
    simulated = ngspice.values(ngspice.run(deck, tmp_path))["ron"][0]
    assert looked_up == pytest.approx(simulated, rel=0.03)


# SWITCH_TRACK'S MEASURES ON A MODEL

def model(name, **values):
    return benches.environment().from_string((CASES / name).read_text()).render(**values)


@pytest.mark.parametrize("vfrom, vto", [(0.6, 1.3), (1.2, 0.5)])
def test_settling_and_vi_on_an_ideal_switch(tmp_path, vfrom, vto):
    r, c = 150.0, 0.5e-12
    found = ngspice.values(ngspice.run(model("model.sp.j2", r=r, c=c, vfrom=vfrom, vto=vto), tmp_path))
    assert found["tau_ps"][0] == pytest.approx(r * c * 1e12, rel=0.02)
    assert found["ron_model"][0] == pytest.approx(r, rel=0.01)


def test_a_switch_that_never_settles_voids_the_figure(tmp_path):
    deck = model("model.sp.j2", r=1e6, c=0.5e-12, vfrom=0.6, vto=1.3)
    with pytest.raises(DesignError, match="t2_model|t20_model"):
        ngspice.values(ngspice.run(deck, tmp_path))


# SAMPLING ORDER ON A MODEL

def margins(tmp_path, **opening_ns):
    return ngspice.values(ngspice.run(model("opening.sp.j2", **opening_ns), tmp_path))


@pytest.mark.parametrize("up_ps, down_ps", [(19.5, 60.0), (60.0, 19.5), (20.5, 35.0), (35.0, 20.5), (-30.0, 10.0)])
def test_open_margin_is_the_least_over_both_levels(tmp_path, up_ps, down_ps):
    """Top-plate gates cross 0.4 V over their outputs at 6.13 and 6.1 ns, the input gates up_ps and down_ps later:
    a margin just under and just over the 20 ps row, either level the lesser, and a wrong order."""
    found = margins(tmp_path, topu_ns=6.13, inu_ns=6.13 + up_ps / 1e3, topd_ns=6.1, ind_ns=6.1 + down_ps / 1e3)
    assert found["open_margin_up_ps"][0] == pytest.approx(up_ps, abs=0.1)
    assert found["open_margin_down_ps"][0] == pytest.approx(down_ps, abs=0.1)
    assert found["open_margin_ps"][0] == pytest.approx(min(up_ps, down_ps), abs=0.1)


@pytest.mark.parametrize("missing", ["topd_ns", "inu_ns"])
def test_a_switch_that_never_opens_voids_the_margin(tmp_path, missing):
    opening_ns = {"topu_ns": 6.13, "inu_ns": 6.2, "topd_ns": 6.1, "ind_ns": 6.2} | {missing: None}
    with pytest.raises(DesignError, match="open_" + missing.removesuffix("_ns")):
        margins(tmp_path, **opening_ns)
    assert "open_margin_ps =" not in (tmp_path / "run.log").read_text()


# X-NODE LOAD

def sized_ota(sizes):
    """The OTA's sizing as sizes.toml holds it, as far as the x-node's load reads it: M1 and M5 with their
    predictions, and Cp."""
    devices = [Device(name, sizes["device"][name]["kind"], sizes["device"][name]["role"], sizes["device"][name]["l_um"],
                      sizes["device"][name]["wf_um"], sizes["device"][name]["nf"], sizes["device"][name]["id_a"],
                      predict=copy.deepcopy(sizes["device"][name]["predict"])) for name in ("M1", "M5")]
    return {"devices": devices, "cp_f": sizes["ota"]["cp_f"]}


def test_x_node_load_against_an_ngspice_ac_run(tmp_path):
    """fc_ota at tt, 27 C, its inputs at vcmi and its outputs shorted through the output short's Ron: the input
    capacitance a side at 200 MHz (the loop's UGF) within 5 % of M1's Cgg and Miller share from the lookup."""
    sizes = read_sizes(SIZES)
    load = block.x_node_at(Tables(GMID), sized_ota(sizes), "tt")
    cell = netlist.render("fc_ota", SIZES)
    deck = (f"* input capacitance\n{ngspice.header('tt', 27, {'vdd': 1.8})}{cell}\n"
            f"Vdd vdd 0 {{vdd}}\nIref vdd ibias {sizes['ota']['ibias_a']}\n"
            "Xdut vdd 0 inp inn outp outn cmfb ibias fc_ota\n"
            f"Vinp inp 0 dc {sizes['ota']['vcmi_v']} ac 0.5\nVinn inn 0 dc {sizes['ota']['vcmi_v']} ac 0.5 180\n"
            f"Clp outp 0 1p\nCln outn 0 1p\nRshort outp outn {sizes['switch']['output_short']['ron_ss_ohm']}\n"
            "Ecm cmfb_dc 0 vol='min(max(0.7 + 100*((v(outp) + v(outn))/2 - 0.9), 0), vdd)'\nLcm cmfb_dc cmfb 1e9\n"
            ".nodeset v(outp)=0.9 v(outn)=0.9\n.option reltol=1e-4\n"
            ".control\nac lin 1 200e6 200e6\nlet cin_f = real(abs(imag(i(vinp)))/(2*pi*frequency*0.5))\nprint cin_f\n"
            ".endc\n")
    simulated = ngspice.values(ngspice.run(deck, tmp_path))["cin_f"][0]
    assert load.cgg_f + load.miller_f == pytest.approx(simulated, rel=0.05)
    assert load.wiring_f == sizes["ota"]["cp_f"]


def slower_cascode(ota, process):
    """ota with M5's predicted gm at one process halved, which doubles that process's Miller share."""
    m5 = next(device for device in ota["devices"] if device.name == "M5")
    m5.predict[process]["gm_s"] /= 2
    return ota


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_x_node_load_takes_the_largest_process(process):
    tables, ota = Tables(GMID), slower_cascode(sized_ota(read_sizes(SIZES)), process)
    loads = {name: block.x_node_at(tables, ota, name) for name in ("tt", "ss", "ff")}
    chosen = block.x_node(tables, ota)
    assert chosen.process == process
    assert chosen.total_f == max(load.total_f for load in loads.values())
    assert all(chosen.total_f > load.total_f for name, load in loads.items() if name != process)


@pytest.mark.parametrize("device, value", [("M1", None), ("M1", "9x1"), ("M1", math.nan), ("M5", None)])
def test_x_node_load_stops_on_a_missing_or_garbled_prediction(device, value):
    ota = sized_ota(read_sizes(SIZES))
    predicted = next(found for found in ota["devices"] if found.name == device).predict["ss"]
    key = "vgs_v" if device == "M1" else "gm_s"
    if value is None:
        del predicted[key]
    else:
        predicted[key] = value
    with pytest.raises(DesignError, match=f"{device} has no predicted {key} at ss"):
        block.x_node(Tables(GMID), ota)


def test_x_node_load_stops_without_predictions():
    ota = sized_ota(read_sizes(SIZES))
    ota["devices"][0].predict = {}
    with pytest.raises(DesignError, match="M1 has no predictions"):
        block.x_node(Tables(GMID), ota)


def test_x_node_load_stops_without_its_tables(tmp_path):
    with pytest.raises(DesignError, match="nfet_ff_27"):
        block.x_node(Tables(tmp_path), sized_ota(read_sizes(SIZES)))


def test_switch_track_loads_each_x_node_with_the_largest():
    deck = benches.render("switch_track", SIZES)
    cx = float(re.search(r"^\.param .*\bcx=(\S+)", deck, re.M)[1])
    assert cx == read_sizes(SIZES)["x_node"]["load_f"]
    assert cx == pytest.approx(block.x_node(Tables(GMID), sized_ota(read_sizes(SIZES))).total_f, rel=1e-5)
    assert len(re.findall(r"^Cxf?[ud] xf?[ud] 0 \{cx\}$", deck, re.M)) == 4


@pytest.mark.parametrize("value, message", [
    (None, "no load_f in \\[x_node\\], which templates/benches/switch_track.sp.j2 uses"),
    ('"9x1"', "x_node.load_f is missing or not a number")])
def test_switch_track_stops_on_a_missing_or_garbled_x_node_load(tmp_path, value, message):
    text = re.sub(r"^(\[x_node\]\n)load_f = [^\n]*\n", r"\1" + ("" if value is None else f"load_f = {value}\n"),
                  sizes_text(), count=1, flags=re.M)
    assert text != sizes_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        benches.render("switch_track", path)


CELL = ".subckt one d g s\nXm d g s 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends one\n"


@pytest.mark.parametrize("d, g, s, worst", [(1.1, 0.4, 0.2, 1.1), (0.3, 1.7, 0.2, 1.7), (0.2, 0.3, 1.45, 1.45)])
def test_stress_measure_takes_the_worst_pair(tmp_path, d, g, s, worst):
    terms = benches.stress_terms(CELL, "one", "xone", ["d", "g", "s"])
    assert terms == [("m", ["v(g) - v(s)", "v(g) - v(d)", "v(d) - v(s)"])]
    deck = model("stress.sp.j2", d=d, g=g, s=s, terms=terms)
    deck = f"* stress\n{ngspice.header('tt', 27, {})}" + deck.split("\n", 1)[1]
    found = ngspice.values(ngspice.run(deck, tmp_path))
    assert found["worst_v"][0] == pytest.approx(worst, abs=1e-3)


def test_stress_terms_name_inner_nodes_and_ground():
    text = ".subckt sw vdd vss in out\nXMA out t in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends sw\n"
    assert benches.stress_terms(text, "sw", "xa", ["vdd", "0", "a", "b"]) == [
        ("ma", ["v(xa.t) - v(a)", "v(xa.t) - v(b)", "v(b) - v(a)"])]
    with pytest.raises(DesignError, match="2 nodes for the 4 ports"):
        benches.stress_terms(text, "sw", "xa", ["vdd", "0"])
    with pytest.raises(DesignError, match="no transistors"):
        benches.stress_terms(text, "other", "xa", ["a"])


# THE BENCH ON THE SCHEMATIC

def test_bench_ron_against_a_hand_v_over_i(tmp_path):
    """switch_track at tt on the schematic: the flip switch's Ron printed by the bench against V/I worked out
    here from the same run's vectors at the same two times, within 5 %."""
    deck = benches.render("switch_track", SIZES)
    deck = deck.replace("print track_err_mv", "wrdata hand v(fbu) v(pfu) i(vmflipu)\nprint track_err_mv")
    cell = netlist.render("boot_switch", SIZES)
    text = f"* switch_track\n{ngspice.header('tt', 27, {'vdd': 1.8, 'cload': 1e-12})}{cell}\n" + deck.split("\n", 1)[1]
    found = ngspice.values(ngspice.run(text, tmp_path))
    rows = [list(map(float, line.split())) for line in (tmp_path / "hand").read_text().split("\n") if line.strip()]

    def at(t_ns):
        return min(rows, key=lambda row: abs(row[0] - t_ns * 1e-9))

    before, after = at(5.15), at(5.8)
    hand = abs(((after[1] - after[3]) - (before[1] - before[3])) / (after[5] - before[5]))
    assert found["ron_flip_ohm"][0] == pytest.approx(hand, rel=0.05)
    assert 20 < hand < 200


def test_switch_configuration_keeps_the_specification_corners():
    own = tomllib.loads((ROOT / "signoff/switches.toml").read_text())["corner"]
    locked = tomllib.loads((ROOT / "signoff/sample_hold.limits.toml").read_text())["corner"]
    assert own == locked


def test_a_capacitor_of_no_whole_units_stops(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text(re.sub(r"(\[cap\.CM_C2\][^\[]*?units = )\d+", r"\g<1>2.5", sizes_text(), count=1, flags=re.S))
    with pytest.raises(DesignError, match="cap.CM_C2.units must be a whole number"):
        read_sizes(bad)
