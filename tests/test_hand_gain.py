"""ota_ac's and ota_swing's gains against gm1 Rout on the simulated operating point, and ota_swing's figures."""

import math
import re
import tomllib

import pytest

from tolerant_fold import DesignError, benches, hand_gain, netlist, ngspice
from conftest import ROOT

TT = ("tt", 27, {"vdd": 1.8, "cload": 1e-12})
SS_85_1V55 = ("ss", 85, {"vdd": 1.55, "cload": 1e-12})   # below the supply range: M6 out of saturation


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("hand_gain")
    sizes = ROOT / "design/sizes.toml"
    return netlist.write("fc_ota", sizes, out), benches.write("ota_ac", sizes, out)


def test_dc_gain_matches_hand_gm1_rout_at_tt(built, tmp_path):
    cell, bench = built
    process, temp_c, params = TT
    ac = ngspice.simulate(bench, [cell], process, temp_c, params, tmp_path / "ac")
    op_bench = tmp_path / "ota_op.sp"
    op_bench.write_text(hand_gain.op_deck(bench.read_text()))
    op = ngspice.simulate(op_bench, [cell], process, temp_c, params, tmp_path / "op")
    simulated_db = ac["dc_gain_db"][-1]
    hand_db = hand_gain.gain_db(hand_gain.op_point(op))
    # 1.5 dB catches a factor of 2 (6 dB) in gm1 or Rout, or a branch left out of the parallel pair.
    assert abs(simulated_db - hand_db) < 1.5, (simulated_db, hand_db)


def point(**changes):
    base = {"m1": {"gm": 2e-3, "gds": 1e-5, "gmbs": 0, "id": 1e-4},
            "m3": {"gm": 3e-3, "gds": 1e-4, "gmbs": 0, "id": 2e-4},
            "m5": {"gm": 2e-3, "gds": 1e-5, "gmbs": 0, "id": 1e-4},
            "m7": {"gm": 2e-3, "gds": 1e-5, "gmbs": 0, "id": 1e-4},
            "m9": {"gm": 2e-3, "gds": 1e-5, "gmbs": 0, "id": 1e-4}}
    for key, value in changes.items():
        device, quantity = key.split("_")
        base[device][quantity] = value
    return base


def test_rout_by_hand_at_one_point():
    # up: ro5 = 100k, ro31 = 1/(1.1e-4) = 9.09k, up = 100k + 9.09k + 2e-3 * 100k * 9.09k = 1.927 MOhm
    # down: 100k + 100k + 2e-3 * 100k * 100k = 20.2 MOhm; parallel 1.759 MOhm
    up = 1e5 + 1 / 1.1e-4 + 2e-3 * 1e5 / 1.1e-4
    down = 2e5 + 2e-3 * 1e10
    assert hand_gain.rout_ohm(point()) == pytest.approx(up * down / (up + down), rel=1e-9)
    assert hand_gain.gain_db(point()) == pytest.approx(20 * math.log10(2e-3 * up * down / (up + down)), rel=1e-9)


def at_full_scale(bench_text):
    """ota_swing's deck with vin_d = +0.6 V at input CM 0.8 V."""
    text, count = re.subn(r"^\.param vin_cm=0\.8 vin_d=0$", ".param vin_cm=0.8 vin_d=0.6", bench_text, flags=re.M)
    if count != 1:
        raise DesignError("ota_swing: no single line .param vin_cm=0.8 vin_d=0")
    return text


def test_full_scale_gain_matches_hand_gm1_rout_at_ss_85_below_the_supply_range(built, tmp_path):
    """ota_swing's gain at vin_d = +0.6 V, input CM 0.8 V (fs_gain_hi08_db) against gm1 2 Rp Rn / (Rp + Rn)
    from an operating point of the same deck at that point, schematic at ss, 85 C and 1.55 V.

    1.5 dB catches a factor of 2 (6 dB) in gm1 or in both Rout, and a frozen cmfb (gm1 (Rp + Rn) / 2) where the
    two sides differ enough. The supply sits below the range so that they do: with outp at 1.2 V, M6 leaves
    saturation and Rn is some 8 Rp, and the frozen-CM formula stands 8 dB above the bench (0.3 dB for the held-CM
    one, sizes of the re-sizing for full-scale output). At 1.62 V the sides of those sizes differ by 1.8 only,
    and the frozen-CM formula lands 1.1 dB from the bench, within the bar."""
    cell, _ = built
    process, temp_c, params = SS_85_1V55
    swing_bench = benches.write("ota_swing", ROOT / "design/sizes.toml", tmp_path)
    swing = ngspice.simulate(swing_bench, [cell], process, temp_c, params, tmp_path / "swing")
    op_bench = tmp_path / "ota_swing_op.sp"
    op_bench.write_text(hand_gain.op_deck(at_full_scale(swing_bench.read_text()), hand_gain.BOTH_SIDES))
    op = ngspice.simulate(op_bench, [cell], process, temp_c, params, tmp_path / "op")
    simulated_db = hand_gain.printed(swing, "fs_gain_hi08_db")
    hand_db = hand_gain.held_cm_gain_db(hand_gain.op_point(op, hand_gain.BOTH_SIDES))
    assert abs(simulated_db - hand_db) < 1.5, (simulated_db, hand_db)
    four = [hand_gain.printed(swing, f"fs_gain_{side}{cm}_db") for cm in ("08", "10") for side in ("lo", "hi")]
    assert hand_gain.printed(swing, "fs_gain_db") == pytest.approx(min(four), rel=1e-9)


def test_held_cm_gain_by_hand_at_one_point():
    # outn's side as in test_rout_by_hand_at_one_point (1.759 MOhm); outp's side with gds of M6 ten times
    # larger: up = 10k + 9.09k + 2e-3 * 10k * 9.09k = 200.9 kOhm, parallel with 20.2 MOhm 198.9 kOhm;
    # gm1 = (2 mS + 3 mS)/2
    both = point()
    for role, device in zip(hand_gain.SIDES["outn"], hand_gain.SIDES["outp"]):
        both[device] = dict(both[role])
    both["m2"]["gm"] = 3e-3
    both["m6"]["gds"] = 1e-4
    ro31 = 1 / 1.1e-4
    down = 2e5 + 2e-3 * 1e10
    up_n = 1e5 + ro31 + 2e-3 * 1e5 * ro31
    up_p = 1e4 + ro31 + 2e-3 * 1e4 * ro31
    rn, rp = up_n * down / (up_n + down), up_p * down / (up_p + down)
    assert hand_gain.rout_ohm(hand_gain.side_point(both, "outp")) == pytest.approx(rp, rel=1e-9)
    assert hand_gain.held_cm_gain_db(both) == pytest.approx(20 * math.log10(2.5e-3 * 2 * rp * rn / (rp + rn)),
                                                            rel=1e-9)


def test_gain_not_printed_fails():
    with pytest.raises(DesignError, match="fs_gain_hi08_db not printed"):
        hand_gain.printed({"fs_gain_db": [50.6]}, "fs_gain_hi08_db")


def test_gain_printed_twice_fails():
    with pytest.raises(DesignError, match="printed 2 times"):
        hand_gain.printed({"fs_gain_db": [50.6, 61.2]}, "fs_gain_db")


def test_tenth_device_missing_fails():
    values = {f"{quantity}_{device}": [1e-4] for device in hand_gain.BOTH_SIDES for quantity in hand_gain.QUANTITIES}
    del values["gds_m10"]
    with pytest.raises(DesignError, match="gds_m10 not printed"):
        hand_gain.op_point(values, hand_gain.BOTH_SIDES)


def test_swing_deck_without_its_param_line_fails():
    with pytest.raises(DesignError, match="vin_d=0"):
        at_full_scale("* ota_swing\n.param vin_cm=1.0 vin_d=0\n")


def test_missing_quantity_fails():
    with pytest.raises(DesignError, match="gds_m1 not printed"):
        hand_gain.op_point({"gm_m1": [1e-3]})


def test_bench_without_control_block_fails():
    with pytest.raises(DesignError, match="control"):
        hand_gain.op_deck("* no control\nR1 a 0 1\n")


def test_full_scale_error_near_hand_estimate_at_tt(built, tmp_path):
    """ota_swing's swing_err_mv against 0.6 V / (A beta) with A from ota_ac at tt (a second simulation).

    At full scale the gain falls below its balanced value, so the bench reads somewhat more than the
    small-signal estimate; a factor of 2 either way, or a lost 1/beta, falls outside the bounds."""
    cell, bench = built
    process, temp_c, params = TT
    swing_bench = benches.write("ota_swing", ROOT / "design/sizes.toml", tmp_path)
    swing = ngspice.simulate(swing_bench, [cell], process, temp_c, params, tmp_path / "swing")["swing_err_mv"]
    assert len(swing) == 1
    gain = 10 ** (ngspice.simulate(bench, [cell], process, temp_c, params, tmp_path / "ac")["dc_gain_db"][-1] / 20)
    beta = tomllib.loads((ROOT / "design/sizes.toml").read_text())["ota"]["beta"]
    hand_mv = 1e3 * 0.6 / (gain * beta)
    assert 0.9 * hand_mv < swing[0] < 1.6 * hand_mv, (swing[0], hand_mv)


MAX_OF_FOUR = """* the bench's greatest-of-four lines, on given values
v1 a 0 1
r1 a 0 1
.control
op
let e_lo = {0}
let e_hi = {1}
let e_lo2 = {2}
let e_hi2 = {3}
let m1 = (e_lo + e_hi + abs(e_lo - e_hi))/2
let m2 = (e_lo2 + e_hi2 + abs(e_lo2 - e_hi2))/2
let swing_err_mv = 1e3*(m1 + m2 + abs(m1 - m2))/2
print swing_err_mv
.endc
"""


@pytest.mark.parametrize("values", [(1e-3, 2e-4, 3e-4, 4e-4), (2e-4, 1e-3, 3e-4, 4e-4),
                                    (3e-4, 4e-4, 1e-3, 2e-4), (4e-4, 3e-4, 2e-4, 1e-3)])
def test_swing_bench_picks_greatest_in_any_position(values, tmp_path):
    template = (ROOT / "templates/benches/ota_swing.sp.j2").read_text()
    assert "let m1 = (e_lo + e_hi + abs(e_lo - e_hi))/2" in template
    assert "let m2 = (e_lo2 + e_hi2 + abs(e_lo2 - e_hi2))/2" in template
    assert "let swing_err_mv = 1e3*(m1 + m2 + abs(m1 - m2))/2" in template
    found = ngspice.values(ngspice.run(MAX_OF_FOUR.format(*values), tmp_path))
    assert found["swing_err_mv"] == [pytest.approx(1.0)]


MIN_OF_FOUR = """* the bench's least-of-four lines, on given values
v1 a 0 1
r1 a 0 1
.control
op
let fs_gain_lo08_db = {0}
let fs_gain_hi08_db = {1}
let fs_gain_lo10_db = {2}
let fs_gain_hi10_db = {3}
let g1 = (fs_gain_lo08_db + fs_gain_hi08_db - abs(fs_gain_lo08_db - fs_gain_hi08_db))/2
let g2 = (fs_gain_lo10_db + fs_gain_hi10_db - abs(fs_gain_lo10_db - fs_gain_hi10_db))/2
let fs_gain_db = (g1 + g2 - abs(g1 - g2))/2
print fs_gain_db
.endc
"""


@pytest.mark.parametrize("values", [(50.5, 61.2, 62.3, 63.4), (61.2, 50.5, 63.4, 62.3),
                                    (62.3, 63.4, 50.5, 61.2), (63.4, 62.3, 61.2, 50.5)])
def test_swing_bench_picks_least_gain_in_any_position(values, tmp_path):
    template = (ROOT / "templates/benches/ota_swing.sp.j2").read_text()
    assert "let g1 = (fs_gain_lo08_db + fs_gain_hi08_db - abs(fs_gain_lo08_db - fs_gain_hi08_db))/2" in template
    assert "let g2 = (fs_gain_lo10_db + fs_gain_hi10_db - abs(fs_gain_lo10_db - fs_gain_hi10_db))/2" in template
    assert "let fs_gain_db = (g1 + g2 - abs(g1 - g2))/2" in template
    found = ngspice.values(ngspice.run(MIN_OF_FOUR.format(*values), tmp_path))
    assert found["fs_gain_db"] == [pytest.approx(50.5)]
