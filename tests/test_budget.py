"""The sizing's budgets against formulas worked at one point, tight enough to catch a factor of 2 or swapped P and N."""

import math

import pytest

from tolerant_fold import DesignError
from tolerant_fold.sizing import budget
from conftest import ROOT


@pytest.fixture(scope="module")
def targets():
    return budget.read_numbers(ROOT / "design/targets.toml")


def test_headroom_at_1v62(targets):
    room = budget.headroom(targets)
    # top (PMOS M3 + M5): 1.62 - 1.2 - 2 x 0.05 = 0.32 V; bottom (NMOS M7 + M9): 0.6 - 2 x 0.05 = 0.50 V
    assert room["top_v"] == pytest.approx(0.32, abs=1e-9)
    assert room["bottom_v"] == pytest.approx(0.50, abs=1e-9)
    # the paper's split: 1.62 - 0.6 - 4 x 0.05 = 0.82 V over 2 N + 4 N: N 137 mV, P 273 mV; the top would need 547 mV
    assert room["paper_n_v"] == pytest.approx(0.82 / 6, abs=1e-9)
    assert not room["paper_fits"]


def test_split_after_the_bias_allowances(targets):
    split = budget.split(budget.headroom(targets), 0.02, 0.04)
    # top (0.32 - 0.02) / 2 = 150 mV for M3 and M5; bottom (0.50 - 0.04) / 2 = 230 mV; swapped P and N fails
    assert split["vdsat3_v"] == pytest.approx(0.15, abs=1e-9) and split["vdsat5_v"] == pytest.approx(0.15, abs=1e-9)
    assert split["vdsat7_v"] == pytest.approx(0.23, abs=1e-9) and split["vdsat9_v"] == pytest.approx(0.23, abs=1e-9)


def test_allowance_past_the_budget_stops(targets):
    with pytest.raises(DesignError, match="leave no headroom"):
        budget.split(budget.headroom(targets), 0.33, 0.04)


def test_no_headroom_stops(targets):
    with pytest.raises(DesignError, match="no headroom"):
        budget.headroom(dict(targets, vout_max_v=1.53))   # top 1.62 - 1.53 - 0.1 < 0


def test_vcmi_window(targets):
    # need 1.067 V at the OTA's input; input CM 1.0 V lowers it by beta x 0.1: 1.067 + 0.07 = 1.137 -> 1.14 V
    window = budget.vcmi_window(targets, 0.7, 1.067)
    assert window["vcmi_v"] == pytest.approx(1.14, abs=1e-9)
    assert window["vx_min_v"] == pytest.approx(1.14 - 0.07, abs=1e-9) and window["vx_min_v"] >= 1.067
    assert window["vx_max_v"] == pytest.approx(1.14 + 0.07, abs=1e-9)   # input CM 0.8 V raises it


def test_offset_by_formula():
    gm = {"M1": 2e-3, "M3": 2e-3, "M9": 1e-3}
    area = {"M1": 16.0, "M3": 100.0, "M9": 25.0}
    kind = {"M1": "nfet", "M3": "pfet", "M9": "nfet"}
    parts = budget.offset_parts_v({"nfet": 4e-3, "pfet": 8e-3}, gm, area, kind)
    assert parts == pytest.approx({"M1": 1e-3, "M3": 0.8e-3, "M9": 0.4e-3})     # 4/4, 1 x 8/10, 0.5 x 4/5 mV
    total = budget.output_3sigma_v(parts, 0.75, 1e-3)
    assert total == pytest.approx(4 * math.sqrt(1 + 0.64 + 0.16) * 1e-3 + 1e-3)   # 3/0.75 = 4


@pytest.mark.parametrize("order", [("M1", "M3", "M9"), ("M9", "M3", "M1"), ("M3", "M9", "M1")])
def test_greatest_in_any_order(order):
    values = {"M1": 1e-3, "M3": 3e-3, "M9": 2e-3}
    assert budget.greatest({name: values[name] for name in order}) == "M3"


def test_greatest_of_nothing_stops():
    with pytest.raises(DesignError):
        budget.greatest({})
