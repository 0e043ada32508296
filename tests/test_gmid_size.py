"""The gm/ID sizing's arithmetic: the headroom split, the worst corner's current density, the fingers, and bad input."""

import numpy as np
import pytest

from tolerant_fold import DesignError
from tolerant_fold.sizing import gmid_size
from conftest import ROOT

TARGETS = ROOT / "design/targets.toml"


@pytest.fixture(scope="module")
def targets():
    return gmid_size.read_targets(TARGETS)


class Curve:
    """A stand-in lookup: Vdsat = 0.05 + k (VGS - 0.4) and ID/W = 1e-6 exp(10 (VGS - 0.4)) on a 25 mV grid."""

    def __init__(self, k):
        self.k = k
        self.table = type("T", (), {"grid": type("G", (), {"vds_v": [0.05, 1.8], "vsb_v": [0.0, 0.9]}),
                                    "path": f"curve k={k}"})

    def vgs_curve(self, name, l_um, vds_v, vsb_v):
        vgs = np.arange(0.0, 1.8001, 0.025)
        if name == "vdsat_v":
            return vgs, 0.05 + self.k * np.clip(vgs - 0.4, 0, None)
        return vgs, 1e-6 * np.exp(10 * (vgs - 0.4))

    def value(self, name, l_um, vgs_v, vds_v, vsb_v):
        return float(1e-6 * np.exp(10 * (vgs_v - 0.4)))


def stand_in(slow_corner, k_slow=0.8, k_other=0.5):
    return lambda kind, corner: Curve(k_slow if corner == slow_corner else k_other)


@pytest.mark.parametrize("slow_corner", ["ss_85", "tt_m40", "ff_27"])
def test_worst_corner_is_the_one_needing_least_density(slow_corner):
    # Vdsat 0.21 V: k = 0.8 reaches it at VGS 0.6 (ID/W 7.39 uA/um), k = 0.5 at VGS 0.72 (24.5 uA/um)
    density, corner = gmid_size.density_for_vdsat(stand_in(slow_corner), "nfet", 0.21, 1.0, 0.3, 0.0)
    assert corner == slow_corner
    assert density == pytest.approx(1e-6 * np.exp(2.0), rel=1e-3)


def test_vdsat_out_of_the_curve_stops():
    with pytest.raises(DesignError, match="outside"):
        gmid_size.density_for_vdsat(stand_in("ss_85"), "nfet", 2.0, 1.0, 0.3, 0.0)


@pytest.mark.parametrize("unit_w_um, expected", [(3.0, (1, 5.0)), (6.0, (1, 6.0)), (7.0, (1, 7.0)),
                                                 (8.0, (2, 5.0)), (12.0, (2, 6.0)), (14.1, (3, 5.0))])
def test_fingers_stay_in_the_tables_bin(unit_w_um, expected):
    assert gmid_size.fingers(unit_w_um) == expected


def test_missing_tables_stop_naming_the_file(targets, tmp_path):
    with pytest.raises(DesignError, match=str(tmp_path / "mismatch.toml")):
        gmid_size.size(targets, tmp_path)


def test_garbled_mismatch_stops_naming_the_file(targets, tmp_path):
    (tmp_path / "mismatch.toml").write_text("[nfet\navt_mv_um = 5\n")
    with pytest.raises(DesignError, match="mismatch.toml"):
        gmid_size.size(targets, tmp_path)


def test_missing_table_stops_naming_it(targets, tmp_path):
    (tmp_path / "mismatch.toml").write_text("[nfet]\navt_mv_um = 5.8\n[pfet]\navt_mv_um = 8.9\n")
    with pytest.raises(DesignError, match="nfet_tt_27.csv"):
        gmid_size.size(targets, tmp_path)


def test_bad_length_choices_stop_naming_file_and_key(tmp_path):
    bad = tmp_path / "targets.toml"
    bad.write_text(TARGETS.read_text().replace("l_n_choices_um = [1.0, 1.5, 2.0]", "l_n_choices_um = [0.05]"))
    with pytest.raises(DesignError, match=f"{bad}: length.l_n_choices_um"):
        gmid_size.read_targets(bad)


def test_committed_sizes_keep_dr1_ratios_and_finger_bin():
    from tolerant_fold.sizes import read_sizes
    sizes = read_sizes(ROOT / "design/sizes.toml")
    ota, devices = sizes["ota"], sizes["device"]
    ib = ota["ibias_a"]
    for name, device in devices.items():
        if device.get("cell", "fc_ota") != "fc_ota":
            continue
        assert 5.0 - 1e-9 <= device["wf_um"] <= 7.0 + 1e-9, name
        assert device["id_a"] / ib == pytest.approx(round(device["id_a"] / ib), abs=0.02), name
    assert ota["icasc_a"] >= ota["itail_a"] / 2 - 1e-12
