import math
from pathlib import Path

import pytest

from tolerant_fold import DesignError, benches, ngspice

CASE = Path(__file__).parent / "cases/hold_model/model.sp.j2"
TAU_NS = 2.0
EDGE_NS = 0.0625


def model_deck(vfs, step_ps=5):
    return benches.environment().from_string(CASE.read_text()).render(vfs=vfs, step_ps=step_ps, startup_track_ns=12.3)


def edge_loss(vfs):
    """What the model loses while ph2 falls to its 50 % point, where both values are read: vfs edge / (8 tau)."""
    return vfs * EDGE_NS / (8 * TAU_NS)


def hand_settle_err_mv(vfs):
    return 1e3 * abs(vfs) * (math.exp(-11.1 / TAU_NS) - math.exp(-4 * 11.1 / TAU_NS))


@pytest.mark.parametrize("vfs", [0.6, -0.6])
def test_settle_err_of_first_order_loop(tmp_path, vfs):
    found = ngspice.values(ngspice.run(model_deck(vfs), tmp_path))
    assert found["settle_err_mv"][0] == pytest.approx(hand_settle_err_mv(vfs), rel=0.02)
    assert found["final_vd"][0] == pytest.approx(vfs - edge_loss(vfs), abs=2e-5)
    assert found["hold_vd"][0] == pytest.approx(vfs * (1 - math.exp(-11.1 / TAU_NS)) - edge_loss(vfs), abs=2e-5)
    assert found["idd_ma"][0] == pytest.approx(1.0, rel=1e-3)
    assert found["sim_ns"][0] == pytest.approx(12.3 + 0.2 + 11.1 + 2 * 12.5 + 1.2 + 0.2 + 44.4, abs=1e-6)


def test_hand_figure_is_the_expected_one():
    assert 2.32 < hand_settle_err_mv(0.6) < 2.34


def test_failed_measure_voids_the_figure(tmp_path):
    deck = model_deck(0.6)
    tran = next(line for line in deck.split("\n") if line.startswith("tran "))
    short = deck.replace(tran, tran.replace(tran.split()[2], "60n"))
    with pytest.raises(DesignError, match="final_vd"):
        ngspice.values(ngspice.run(short, tmp_path))
    log = (tmp_path / "run.log").read_text()
    assert "settle_err_mv =" not in log
