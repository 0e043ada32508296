import math
import re
from pathlib import Path

import pytest

from tolerant_fold import DesignError, ROOT, benches, ngspice
from tolerant_fold.sizes import read_sizes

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


# THE BENCH'S SWITCHES

SIZES = ROOT / "design/sizes.toml"
SWITCHES = {"inp": "input", "inn": "input", "topp": "top_plate", "topn": "top_plate", "flipp": "flip",
            "flipn": "flip", "short": "output_short"}


def with_ron(tmp_path, switch, value):
    """design/sizes.toml with one switch's ron_ss_ohm line replaced by value (None drops the line)."""
    text = SIZES.read_text()
    line = re.compile(rf"(\[switch\.{switch}\][^\[]*?)ron_ss_ohm = [^\n]*\n", re.S)
    changed = line.sub(lambda m: m[1] + ("" if value is None else f"ron_ss_ohm = {value}\n"), text, count=1)
    assert changed != text
    path = tmp_path / "sizes.toml"
    path.write_text(changed)
    return path


def resistances(deck):
    """{switch element: its Ron parameter's value} as the deck's .param lines set them."""
    params = dict(re.findall(r"\b(ron_\w+)=(\S+)", "\n".join(l for l in deck.split("\n") if l.startswith(".param"))))
    return {name: float(params[ron]) for name, ron in re.findall(r"^Bs(\w+) .*/(ron_\w+)\)$", deck, re.M)}


def test_each_switch_takes_its_sized_ron():
    ron = {name: read_sizes(SIZES)["switch"][switch]["ron_ss_ohm"] for name, switch in SWITCHES.items()}
    assert resistances(benches.render("hold_tran", SIZES)) == pytest.approx(ron, rel=1e-5)


@pytest.mark.parametrize("switch", ["input", "top_plate", "flip", "output_short"])
def test_a_changed_ron_reaches_only_its_own_switches(tmp_path, switch):
    found = resistances(benches.render("hold_tran", with_ron(tmp_path, switch, 123.4)))
    assert {name for name, value in found.items() if value == 123.4} == {
        name for name, own in SWITCHES.items() if own == switch}


@pytest.mark.parametrize("value, message", [
    (None, r"no ron_ss_ohm in \[switch\.flip\], which templates/benches/hold_tran\.sp\.j2 uses"),
    ('"9x1"', r"switch\.flip\.ron_ss_ohm is missing or not a number"),
    (0, r"switch\.flip\.ron_ss_ohm must be above 0")])
def test_a_missing_or_garbled_ron_stops(tmp_path, value, message):
    with pytest.raises(DesignError, match=message):
        benches.render("hold_tran", with_ron(tmp_path, "flip", value))


def test_a_missing_switch_table_stops(tmp_path):
    text = re.sub(r"\[switch\.output_short\]\n(?:(?!\[).*\n)*", "", SIZES.read_text(), count=1)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=r"no \[switch\.output_short\], which templates/benches/hold_tran"):
        benches.render("hold_tran", path)
