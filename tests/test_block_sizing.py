import pytest

from tolerant_fold import DesignError
from tolerant_fold.sizing import block
from tolerant_fold.sizing.gmid_size import Device

TARGETS = {"clock_l_um": "0.15", "clock_n_w_um": "4.0", "clock_p_w_um": "8.0", "mim_step_um": "0.5"}


def hand_mim_f(side_um):
    return (2.0 * side_um ** 2 + 0.19 * 4 * side_um) * 1e-15


def ota(cs_f):
    return {"cs_f": cs_f, "ibias_a": 20e-6, "devices": [Device("MB0", "nfet", "master diode", 1.0, 2.0, 2, 20e-6)]}


def cmfb():
    return {"devices": [Device("CM_MP", "pfet", "feed", 0.5, 3.0, 2, 20e-6)]}


def block_targets(step_um):
    return {"clock_l_um": 0.15, "clock_n_w_um": 4.0, "clock_p_w_um": 8.0, "mim_step_um": step_um}


# CS SQUARE

def test_cs_side_by_hand():
    assert block.mim_f(15.5) == pytest.approx(492.28e-15)
    assert block.cs_side_um(0.5e-12, 0.5) == 15.5
    assert abs(hand_mim_f(15.5) - 0.5e-12) < abs(hand_mim_f(16.0) - 0.5e-12)
    assert abs(hand_mim_f(15.5) - 0.5e-12) < abs(hand_mim_f(15.0) - 0.5e-12)


@pytest.mark.parametrize("lower, upper", [(15.0, 15.5), (15.5, 16.0)])
@pytest.mark.parametrize("offset_f, nearest", [(-0.5e-15, "lower"), (0.5e-15, "upper")])
def test_cs_side_either_side_of_the_midpoint(lower, upper, offset_f, nearest):
    middle = (hand_mim_f(lower) + hand_mim_f(upper)) / 2
    side = block.cs_side_um(middle + offset_f, 0.5)
    assert side == pytest.approx(lower if nearest == "lower" else upper)


# The perimeter term puts the nearest square some 0.19 um below the area-only side.
@pytest.mark.parametrize("cs_f, step_um, side_um", [(0.5e-12, 0.1, 15.6), (50e-15, 0.02, 4.82)])
def test_cs_side_on_a_fine_step(cs_f, step_um, side_um):
    assert block.cs_side_um(cs_f, step_um) == pytest.approx(side_um)


# SIZE

@pytest.mark.parametrize("side_um, ratio", [(16.0, 1.049), (14.0, 0.951)])
def test_size_takes_a_square_just_inside(side_um, ratio):
    found = block.size(block_targets(2.0), ota(hand_mim_f(side_um) / ratio), cmfb())
    assert found["cs_side_um"] == side_um
    assert found["cs_f"] == pytest.approx(hand_mim_f(side_um))
    assert found["caps"]["SH_CS"]["w_um"] == side_um


@pytest.mark.parametrize("side_um, ratio", [(16.0, 1.051), (14.0, 0.949)])
def test_size_stops_just_past_five_percent(side_um, ratio):
    with pytest.raises(DesignError, match="within 5 %"):
        block.size(block_targets(2.0), ota(hand_mim_f(side_um) / ratio), cmfb())


def test_size_on_a_fine_step():
    assert block.size(block_targets(0.02), ota(50e-15), cmfb())["cs_side_um"] == pytest.approx(4.82)


# TARGETS

def write_targets(path, values):
    lines = ["[block]"] + [f"{key} = {value}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_targets(tmp_path):
    found = block.read_targets(write_targets(tmp_path / "targets.toml", TARGETS))
    assert found == {"clock_l_um": 0.15, "clock_n_w_um": 4.0, "clock_p_w_um": 8.0, "mim_step_um": 0.5}


@pytest.mark.parametrize("key, value", [("mim_step_um", None), ("clock_l_um", None), ("clock_n_w_um", '"4.0"'),
                                        ("mim_step_um", "-0.5"), ("clock_p_w_um", "0")])
def test_read_targets_refuses(tmp_path, key, value):
    values = dict(TARGETS)
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(DesignError, match=key):
        block.read_targets(write_targets(tmp_path / "targets.toml", values))
