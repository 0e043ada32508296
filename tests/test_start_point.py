"""ota_ac and ota_swing reach their operating points by direct Newton, at the same figures as gmin stepping."""

import re

import pytest

from tolerant_fold import benches, netlist, ngspice
from conftest import ROOT

SS_M40 = ("ss", -40, {"vdd": 1.62, "cload": 1e-12})
FALLBACK = re.compile(r"gmin stepping|source stepping|Transient op", re.I)
NODESET = re.compile(r"^\.nodeset .*\n", re.M)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return netlist.write("fc_ota", ROOT / "design/sizes.toml", tmp_path_factory.mktemp("start_point"))


@pytest.mark.parametrize("bench, figures", [("ota_ac", ("dc_gain_db", "pm_deg")),
                                            ("ota_swing", ("swing_err_mv", "fs_gain_db"))])
def test_direct_newton_and_same_figures_without_the_nodeset(cell, tmp_path, bench, figures):
    deck = benches.write(bench, ROOT / "design/sizes.toml", tmp_path)
    process, temp_c, params = SS_M40
    text = ngspice.header(process, temp_c, params) + ngspice.deck_body(deck)
    started = ngspice.run(f"* {bench}\n.include {cell}\n" + text, tmp_path / "nodeset")
    assert not FALLBACK.search(started), FALLBACK.search(started).group(0)

    plain_text, count = NODESET.subn("", text)
    assert count == 1
    plain = ngspice.run(f"* {bench} without nodeset\n.include {cell}\n" + plain_text, tmp_path / "plain")
    assert FALLBACK.search(plain), "the deck without its nodeset no longer needs gmin stepping"
    for name in figures:
        assert ngspice.values(started)[name] == pytest.approx(ngspice.values(plain)[name], abs=2e-3)
