"""gm/ID engine: tables, lookups against a second simulation, inverse lookups, bad tables, mismatch fit.

The module builds one small table (nfet, tt, 27 C; tests/cases/gmid/grid_fixture.toml) with the product code;
the ss and ff tables are small committed inputs made by the product code (tests/cases/gmid/README.md).
"""


import numpy as np
import pytest

from tolerant_fold import DesignError, cli
from tolerant_fold.gmid import grid, lookup, mismatch, op, sweep, table
from conftest import ROOT

CASES = ROOT / "tests/cases/gmid"
SS, FF = CASES / "nfet_ss_27.csv", CASES / "nfet_ff_27.csv"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    small = grid.read(CASES / "grid_fixture.toml")
    results, _ = sweep.build(out, small, devices=("nfet",), processes=("tt",), temps_c=(27,), with_mismatch=False)
    return lookup.Lookup(results["nfet_tt_27"])


def test_table_is_whole_and_named_by_corner(built):
    tb = built.table
    assert tb.path.name == "nfet_tt_27.csv"
    assert (tb.device, tb.process, tb.temp_c) == ("nfet", "tt", 27)
    assert tb.meta["rows"] == 4 * 73 * 10 * 4 and tb.data["id_w_a_um"].shape == (4, 73, 10, 4)
    assert not list(tb.path.parent.glob(".*.part"))  # no temporary file left beside it


def test_lookup_at_swept_point_returns_swept_value(built):
    tb = built.table
    il, ivgs, ivds, ivsb = 1, 36, 4, 2
    point = (tb.grid.l_um[il], tb.grid.vgs_v[ivgs], tb.grid.vds_v[ivds], tb.grid.vsb_v[ivsb])
    for name in table.QUANTITIES:
        assert built.value(name, *point) == pytest.approx(tb.data[name][il, ivgs, ivds, ivsb], rel=1e-9), name


def test_vgs_curve_equals_point_lookups_off_grid(built):
    # the whole-curve path interpolates VDS and VSB only; at every VGS node it must give value()'s figure
    for name in ("id_w_a_um", "vdsat_v", "vth_v"):
        vgs, curve = built.vgs_curve(name, 0.55, 0.9, 0.2)
        points = [built.value(name, 0.55, v, 0.9, 0.2) for v in vgs[::9]]
        assert curve[::9] == pytest.approx(points, rel=1e-9, abs=1e-15), name


def test_cached_curves_repeat_exactly_and_refuse_writes(built):
    first = built.vgs_curve("vdsat_v", 0.65, 0.83, 0.17)[1]
    again = built.vgs_curve("vdsat_v", 0.65, 0.83, 0.17)[1]
    assert np.array_equal(first, again)
    curves, _ = built._curves("vdsat_v", 0.65, 0.83, 0.17)
    with pytest.raises(ValueError):
        curves[0, 0] = 0.0


def test_lookup_equals_scipy_pchip_over_vgs_vds_vsb_then_log_l(built):
    # the lookup's own pchip against scipy's: RegularGridInterpolator (pchip) at each stored length, then
    # PchipInterpolator over log L within the bin (0.5, 0.6 and 0.7 um of the fixture's lengths)
    from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
    tb = built.table
    axes = (np.array(tb.grid.vgs_v), np.array(tb.grid.vds_v), np.array(tb.grid.vsb_v))
    lengths = np.array(tb.grid.l_um[1:])
    for l_um, vgs_v, vds_v, vsb_v in ((0.55, 0.8125, 0.9, 0.2), (0.52, 0.61, 0.4, 0.75), (0.6, 1.33, 1.7, 0.0)):
        for name in ("id_w_a_um", "vdsat_v", "vth_v", "gm_gds"):
            stored = [RegularGridInterpolator(axes, tb.data[name][il] if name == "vth_v" else np.log(tb.data[name][il]),
                                              method="pchip")([[vgs_v, vds_v, vsb_v]])[0] for il in range(1, 4)]
            exact = np.flatnonzero(np.isclose(lengths, l_um))
            expected = stored[exact[0]] if len(exact) else PchipInterpolator(np.log(lengths), stored)(np.log(l_um))
            expected = expected if name == "vth_v" else np.exp(expected)
            assert built.value(name, l_um, vgs_v, vds_v, vsb_v) == pytest.approx(expected, rel=1e-9), name


def test_off_grid_lookup_agrees_with_direct_op_within_3_percent(built, tmp_path):
    # every coordinate off the grid: L between 0.5 and 0.6, VGS between steps, VDS between 0.75 and 1.05,
    # VSB between 0 and 0.3; W = 12 um on 2 fingers of the table's 6 um
    l_um, w_um, nf, vgs_v, vds_v, vsb_v = 0.55, 12.0, 2, 0.8125, 0.9, 0.2
    looked_up = built.device_point(l_um, w_um, vgs_v, vds_v, vsb_v, nf=nf)
    [direct] = op.operating_points("nfet", "tt", 27, [{"l_um": l_um, "w_um": w_um, "nf": nf, "vgs_v": vgs_v,
                                                        "vds_v": vds_v, "vsb_v": vsb_v}], tmp_path / "op")
    for name in ("id_a", "gm_s", "gds_s"):
        assert looked_up[name] == pytest.approx(direct[name], rel=0.03), (name, looked_up[name], direct[name])


def test_strong_inversion_gm_id_near_two_over_overdrive(built):
    # square law: gm/ID = 2 / (VGS - Vth); mobility loss takes it some 10 % lower at 300 mV; a factor 2 fails
    for l_um in (0.5, 0.6):
        vth = built.value("vth_v", l_um, 0.9, 1.05)
        vgs = vth + 0.3
        ratio = built.value("gm_id_per_v", l_um, vgs, 1.05) / (2 / (vgs - built.value("vth_v", l_um, vgs, 1.05)))
        assert 0.7 < ratio < 1.2, (l_um, ratio)


def test_inverse_lookups_round_trip(built):
    vgs = built.vgs_for_gm_id(15.0, 0.55, 0.9, 0.2)
    assert built.value("gm_id_per_v", 0.55, vgs, 0.9, 0.2) == pytest.approx(15.0, rel=1e-4)
    assert built.id_w_for_gm_id(15.0, 0.55, 0.9, 0.2) == pytest.approx(built.value("id_w_a_um", 0.55, vgs, 0.9, 0.2))
    assert built.id_w_for_gm_id(20.0, 0.55, 0.9) < built.id_w_for_gm_id(10.0, 0.55, 0.9)


@pytest.mark.parametrize("paths", [(SS, FF), (FF, SS)], ids=["ss_then_ff", "ff_then_ss"])
def test_ss_gives_less_current_than_ff(paths):
    tables = lookup.by_corner(paths)
    ss, ff = tables[("nfet", "ss", 27)], tables[("nfet", "ff", 27)]
    for vgs in (0.7, 0.9, 1.2):
        assert ss.value("id_w_a_um", 0.5, vgs, 0.6) < ff.value("id_w_a_um", 0.5, vgs, 0.6), vgs


def cut(text, how):
    lines = text.split("\n")
    if how == "truncated_mid_line":
        return text[: len(text) // 2]
    if how == "truncated_at_line_end":
        return "\n".join(lines[: len(lines) // 2]) + "\n"
    if how == "garbled_value":
        header = next(i for i, line in enumerate(lines) if line.startswith("l_um"))
        lines[header + 7] = lines[header + 7].replace(",", ",x", 1)
        return "\n".join(lines)
    if how == "garbled_header":
        return text.replace("# rows = ", "# rows == ", 1)
    if how == "wrong_grid":
        return text.replace("# vds_v = [0.1, 0.6, 1.2, 1.8]", "# vds_v = [0.1, 0.7, 1.2, 1.8]", 1)
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated_mid_line", "truncated_at_line_end", "garbled_value", "garbled_header",
                                 "wrong_grid", "empty"])
def test_bad_table_fails_naming_its_path(tmp_path, how):
    path = tmp_path / "nfet_ss_27.csv"
    path.write_text(cut(SS.read_text(), how))
    with pytest.raises(DesignError, match=str(path)):
        lookup.Lookup(path)


def test_missing_table_fails_naming_its_path(tmp_path):
    with pytest.raises(DesignError, match=str(tmp_path / "nfet_tt_27.csv")):
        lookup.open_table(tmp_path, "nfet", "tt", 27)


def test_nokit_fails(tmp_path, capsys):
    with pytest.raises(DesignError, match="nokit"):
        sweep.build(tmp_path, grid.read(CASES / "grid_tiny.toml"), ("nfet",), ("tt",), (27,), kit_name="nokit")
    assert cli.main(["--kit", "nokit", "--out", str(tmp_path), "tables"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.csv"))


@pytest.mark.parametrize("point, message", [
    ((0.3, 0.9, 0.9, 0.0), "L"),              # below the table's lengths
    ((0.55, 1.9, 0.9, 0.0), "VGS"),
    ((0.55, 0.9, 0.02, 0.0), "VDS"),
    ((0.55, 0.9, 0.9, 1.2), "VSB"),
    ((0.55, -0.1, 0.9, 0.0), "VGS"),
])
def test_request_outside_sweep_fails(built, point, message):
    with pytest.raises(DesignError, match=f"{message}.*outside the sweep"):
        built.value("gm_id_per_v", *point)


def test_request_outside_model_bins_or_range_fails(built):
    with pytest.raises(DesignError, match="outside the kit's model bins"):
        built.device_point(0.55, 0.3, 0.9, 0.9)             # a 0.3 um finger: below the kit's narrowest bin
    with pytest.raises(DesignError, match="W bin 7 to 1010 um"):
        built.device_point(0.55, 33.56, 0.9, 0.9, nf=4)     # 8.39 um fingers: another W bin than the table's 6 um
    with pytest.raises(DesignError, match="gm/ID = 45"):
        built.vgs_for_gm_id(45.0, 0.55, 0.9)               # beyond the subthreshold limit
    with pytest.raises(DesignError, match="no quantity"):
        built.value("gm_s", 0.55, 0.9, 0.9)


def test_grid_that_skips_a_bin_edge_fails():
    skipping = grid.Grid(w_um=6.0, nf=1, l_um=(0.42, 0.45, 0.55, 0.6), vgs_step_v=0.1, vgs_max_v=1.8,
                         vds_v=(0.1, 0.6, 1.2, 1.8), vsb_v=(0.0, 0.3, 0.6, 0.9))
    with pytest.raises(DesignError, match="bin edge"):
        sweep.render("nfet", "tt", 27, skipping)


def test_avt_fit_recovers_pelgrom_coefficient():
    sizes = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0))
    avt, low, high = mismatch.fit_avt_mv_um(sizes, [5.0 / np.sqrt(w * l) for w, l in sizes], pairs=50)
    assert avt == pytest.approx(5.0, rel=1e-12) and low < avt < high


def test_mismatch_section_spreads_vth(tmp_path):
    # a short fixed-seed run: the kit's tt_mm section must give spread, near the kit's own coefficient
    result = mismatch.run_device("pfet", tmp_path, pairs=12)
    assert all(s > 0 for s in result["sigma_dvth_mv"])
    assert 0.5 < result["avt_mv_um"] / result["kit_sqrt2_sw_mm_vth0_mv_um"] < 2.0


def test_crash_while_writing_leaves_no_half_table(tmp_path, monkeypatch):
    tb = table.read(SS)
    path = tmp_path / "nfet_ss_27.csv"

    def crash(*_):
        raise OSError("disk full")

    monkeypatch.setattr("tolerant_fold.files.os.replace", crash)
    with pytest.raises(OSError):
        table.write(path, {k: v for k, v in tb.meta.items() if k != "format"}, tb.grid, tb.data)
    assert not path.exists() and not list(tmp_path.iterdir())
