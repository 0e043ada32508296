import tomllib

import pytest

from tolerant_fold import DesignError
from tolerant_fold.sizing import cmfb, gmid_size
from tolerant_fold.sizing.gmid_size import Device
from conftest import ROOT

TARGETS = ROOT / "design/targets.toml"
CASES = ROOT / "tests/cases/cmfb_model"
LOADS = {"vout_max_v": 1.2, "vout_min_v": 0.6, "c_out_extra_f": 0.3e-12}


@pytest.fixture(scope="module")
def tables():
    return gmid_size.Tables(ROOT / "build/gmid")


@pytest.fixture(scope="module")
def ota():
    sizes = tomllib.loads((ROOT / "design/sizes.toml").read_text())
    m9 = sizes["device"]["M9"]
    sink = Device("M9", "nfet", m9["role"], m9["l_um"], m9["wf_um"], m9["nf"], m9["id_a"], predict=m9["predict"])
    return {"ibias_a": sizes["ota"]["ibias_a"], "devices": [sink]}


@pytest.fixture(scope="module")
def design(tables, ota):
    return cmfb.size(cmfb.read_targets(TARGETS), tables, ota, LOADS)


def targets(**changes):
    t = cmfb.read_targets(TARGETS)
    t.update({f"cmfb.{key}": value for key, value in changes.items()})
    return t


def test_recovery_residual_by_hand():
    assert cmfb.recovery_residual_v(0.2, 1, 6, 2) == pytest.approx(0.2 / 49)
    assert cmfb.recovery_residual_v(0.2, 1, 3, 2) == pytest.approx(0.0125)


@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_recovery_just_inside_and_just_past_the_two_frame_limit(factor, passes):
    residual = cmfb.recovery_residual_v(0.2, 1, 6, 2)
    t = targets(step_v=0.2, c1_units=1, c2_units=6, frames=2, cm_limit_v=0.03,
                recovery_share=factor * residual / 0.03)
    if passes:
        assert cmfb.check_recovery(t) == pytest.approx(residual)
    else:
        with pytest.raises(DesignError, match="2 holds"):
            cmfb.check_recovery(t)


@pytest.mark.parametrize("c1, c2", [(1, 2), (2, 1)])
def test_a_large_c1_fails_whichever_capacitor_is_counted_first(c1, c2):
    with pytest.raises(DesignError, match="C1"):
        cmfb.check_recovery(targets(c1_units=max(c1, c2), c2_units=min(c1, c2)))


@pytest.mark.parametrize("parts", [{"C1": 0.1e-12, "C2": 0.2e-12 + 1e-18}, {"C2": 0.2e-12 + 1e-18, "C1": 0.1e-12}])
def test_load_just_past_the_allowance_stops(parts):
    with pytest.raises(DesignError, match="c_out_extra_f"):
        cmfb.check_load(parts, 0.3e-12)


def test_load_at_the_allowance_passes():
    assert cmfb.check_load({"C1": 0.1e-12, "C2": 0.2e-12}, 0.3e-12) == pytest.approx(0.3e-12)


def test_sizing_stops_just_under_its_own_load(tables, ota, design):
    budget = design["load_f"] * (1 - 1e-4)
    with pytest.raises(DesignError, match="allowance"):
        cmfb.size(cmfb.read_targets(TARGETS), tables, ota, LOADS | {"c_out_extra_f": budget})
    assert design["load_f"] <= LOADS["c_out_extra_f"]


@pytest.mark.parametrize("offset_v, passes", [(0.001, True), (-0.001, False)])
def test_stress_ceiling_just_above_and_just_under(tables, ota, design, offset_v, passes):
    worst = max(design["stress_v"].values())
    t = targets(stress_margin_v=cmfb.read_targets(TARGETS)["cmfb.stress_v"] - worst - offset_v)
    if passes:
        assert max(cmfb.size(t, tables, ota, LOADS)["stress_v"].values()) == pytest.approx(worst)
    else:
        with pytest.raises(DesignError, match="stress|boost_ratio"):
            cmfb.size(t, tables, ota, LOADS)


def test_switch_lines_meet_their_bounds(design):
    from tolerant_fold.sizing.switches import in_bound
    lines = design["switches"]
    assert set(lines) == {"cmfb_track_a", "cmfb_track_b", "cmfb_hold_a", "cmfb_hold_b", "cmfb_rst"}
    for name, line in lines.items():
        assert in_bound(lines, name) <= line["bound_ohm"], name


def test_replica_error_is_zero_at_its_own_corner(design):
    tt = next(row for row in design["replica_errors"] if row["process"] == "tt" and row["vdd_v"] == 1.8)
    assert abs(tt["error_v"]) < 1e-3
    assert {row["process"] for row in design["replica_errors"]} == {"tt", "ss", "ff"}


def test_garbled_targets_stop():
    with pytest.raises(DesignError, match="not valid TOML"):
        cmfb.read_targets(CASES / "garbled_targets.toml")


def test_missing_section_stops(tmp_path):
    text = TARGETS.read_text()
    path = tmp_path / "targets.toml"
    path.write_text(text[:text.index("[cmfb]")])
    with pytest.raises(DesignError, match="cmfb.unit_side_um is missing"):
        cmfb.read_targets(path)


@pytest.mark.parametrize("line, message", [("c2_units = 6", "c2_units = 6.5"), ("c2_units = 6", 'c2_units = "6"'),
                                           ("\nsettle = 0.01", "\nsettle = 1.5")])
def test_wrong_values_stop(tmp_path, line, message):
    text = TARGETS.read_text()
    assert line in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(line, message, 1))
    with pytest.raises(DesignError, match="cmfb"):
        cmfb.read_targets(path)
