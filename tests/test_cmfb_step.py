import math
from pathlib import Path

import pytest

from tolerant_fold import DesignError, benches, ngspice
from conftest import ROOT

CASE = Path(__file__).parent / "cases/cmfb_model/model.sp.j2"
TAU_NS = 30.0
STARTUP_NS = 20.0
FRAME_NS = 12.5
VOCM = 0.9


def model_deck(disturbances):
    return benches.environment().from_string(CASE.read_text()).render(
        startup_ns=STARTUP_NS, disturbances=disturbances, step_ps=20)


def hold_end(k):
    return STARTUP_NS + 0.1 + 11.1 + k * FRAME_NS


def hand_errors_mv(disturbances):
    """Each disturbance's error at the end of the 2nd and the 6th hold after its release, from the frame table."""
    found = {}
    for index, (name, level) in enumerate(disturbances):
        k = 2 + 7 * index
        release = hold_end(k) + 0.05
        step = 1e3 * abs(level - VOCM)
        found[name] = (step * math.exp(-(hold_end(k + 2) - release) / TAU_NS),
                       step * math.exp(-(hold_end(k + 6) - release) / TAU_NS))
    return found


@pytest.mark.parametrize("disturbances", [[("low", 0.75), ("high", 1.1)], [("high", 1.1), ("low", 0.75)]])
def test_cm_error_of_first_order_loop(tmp_path, disturbances):
    found = ngspice.values(ngspice.run(model_deck(disturbances), tmp_path))
    hand = hand_errors_mv(disturbances)
    for name, (two, _) in hand.items():
        assert found[f"cm_err_{name}_2f_mv"] == [pytest.approx(two, rel=0.02)]
    settled = max(later for _, later in hand.values())
    assert found["cm_err_settled_mv"] == [pytest.approx(settled, rel=0.02)]
    assert found["cm_err_mv"] == [pytest.approx(hand["high"][0], rel=0.02)]
    assert hand["high"][0] > hand["low"][0] > settled


def test_hand_figures_are_the_expected_ones():
    hand = hand_errors_mv([("low", 0.7), ("high", 1.1)])
    assert hand["low"][0] == pytest.approx(200 * math.exp(-24.95 / 30))
    assert 16 < hand["high"][1] < 17


def test_upward_and_downward_returns_read_alike(tmp_path):
    found = ngspice.values(ngspice.run(model_deck([("low", 0.7), ("high", 1.1)]), tmp_path))
    assert found["cm_err_low_2f_mv"][0] == pytest.approx(found["cm_err_high_2f_mv"][0], rel=0.02)


def test_failed_measure_voids_the_figure(tmp_path):
    deck = model_deck([("low", 0.7), ("high", 1.1)])
    tran = next(line for line in deck.split("\n") if line.startswith("tran "))
    short = deck.replace(tran, tran.replace(tran.split()[2], "150n"))
    with pytest.raises(DesignError, match="cm_high"):
        ngspice.values(ngspice.run(short, tmp_path))
    log = (tmp_path / "run.log").read_text()
    assert "cm_err_mv =" not in log and "cm_err_settled_mv =" not in log


def test_bench_prints_each_figure_once():
    deck = benches.render("cmfb_step", ROOT / "design/sizes.toml")
    prints = [line.split()[1] for line in deck.split("\n") if line.startswith("print ")]
    assert prints == ["cm_err_mv", "cm_err_low_2f_mv", "cm_err_high_2f_mv", "cm_err_settled_mv", "device_stress_v"]
    assert " when" not in deck.lower() and "\nL" not in deck
    assert "Vdd vdd 0 pwl(0 0 {tramp} {vdd})" in deck
