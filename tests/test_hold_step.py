import math
import re
from pathlib import Path

import pytest

from tolerant_fold import DesignError, benches, frames, ngspice
from conftest import ROOT

CASES = Path(__file__).parent / "cases"
FS = 0.6
LONG_NS = 4 * frames.HOLD_NS
HOLD_MODEL = {"gp": 0.0, "gn": 0.0, "vos": 0.0, "taup_ns": 6.0, "taun_ns": 4.0, "step_ps": 20}


def model_deck(case, **params):
    return benches.environment().from_string((CASES / case / "model.sp.j2").read_text()).render(**params)


def cut_short(deck, stop):
    tran = next(line for line in deck.split("\n") if line.startswith("tran "))
    return deck.replace(tran, tran.replace(tran.split()[2], stop))


# HOLD MODEL BY HAND

def ramp(time, tau):
    return time - tau * (1 - math.exp(-time / tau)) if time > 0 else 0.0


def held(level, tau, time, hold_ns):
    """The model's out_d time after ph2's rise from 0, through both linear edges of ph2."""
    edge = frames.EDGE_NS
    rise = (ramp(time + edge / 2, tau) - ramp(time - edge / 2, tau)) / edge
    fall = (ramp(time - hold_ns + edge / 2, tau) - ramp(time - hold_ns - edge / 2, tau)) / edge
    return level * (rise - fall)


def side(params, sign):
    gain = 1 - params["gp" if sign > 0 else "gn"]
    return sign * FS * gain + params["vos"], params["taup_ns" if sign > 0 else "taun_ns"]


def hand_settle_mv(level, tau):
    return 1e3 * abs(level) * (math.exp(-frames.HOLD_NS / tau) - math.exp(-LONG_NS / tau))


def hand_zero(params):
    return held(params["vos"], params["taup_ns"], frames.HOLD_NS - frames.EDGE_NS / 2, frames.HOLD_NS)


def hand_full_scale_mv(params, zero=None):
    zero = hand_zero(params) if zero is None else zero
    errors = []
    for sign in (1, -1):
        level, tau = side(params, sign)
        errors.append(1e3 * abs(held(level, tau, LONG_NS - frames.EDGE_NS / 2, LONG_NS) - sign * FS - zero))
    return max(errors)


# HOLD STEP ON THE MODEL

@pytest.mark.parametrize("taup_ns, taun_ns", [(6.0, 4.0), (4.0, 6.0)])
def test_settle_err_takes_the_slower_side(tmp_path, taup_ns, taun_ns):
    params = HOLD_MODEL | {"taup_ns": taup_ns, "taun_ns": taun_ns}
    found = ngspice.values(ngspice.run(model_deck("hold_step_model", **params), tmp_path))
    assert found["settle_err_mv"] == [pytest.approx(hand_settle_mv(FS, 6.0), rel=0.02)]
    assert hand_settle_mv(FS, 4.0) < 0.5 * hand_settle_mv(FS, 6.0)


# The model loses some A x 62.5 ps / (8 tau) while ph2 falls to its 50 % point, as large as a 2 ns loop's settling
# error: both reads must be taken with ph2 high.
def test_settle_err_of_a_fast_loop(tmp_path):
    params = HOLD_MODEL | {"taup_ns": 2.0, "taun_ns": 2.0}
    found = ngspice.values(ngspice.run(model_deck("hold_step_model", **params), tmp_path))
    assert found["settle_err_mv"] == [pytest.approx(hand_settle_mv(FS, 2.0), rel=0.02)]


@pytest.mark.parametrize("vos", [0.02, -0.02])
@pytest.mark.parametrize("gp, gn", [(0.03, 0.015), (0.015, 0.03)])
def test_full_scale_err_against_zero_input(tmp_path, vos, gp, gn):
    params = HOLD_MODEL | {"gp": gp, "gn": gn, "vos": vos}
    found = ngspice.values(ngspice.run(model_deck("hold_step_model", **params), tmp_path))
    assert found["vd_zero"] == [pytest.approx(hand_zero(params), abs=2e-5)]
    assert found["full_scale_err_mv"] == [pytest.approx(hand_full_scale_mv(params), rel=0.02)]


def test_hand_full_scale_figures_tell_the_cases_apart():
    for vos in (0.02, -0.02):
        params = HOLD_MODEL | {"gp": 0.03, "gn": 0.015, "vos": vos}
        swapped = params | {"gp": 0.015, "gn": 0.03}
        right = hand_full_scale_mv(params)
        for wrong in (hand_full_scale_mv(params, zero=0.0), hand_full_scale_mv(params, zero=-hand_zero(params)),
                      hand_full_scale_mv(swapped)):
            assert abs(wrong - right) > 0.05 * right

    # the zero-input hold is 11.1 ns on a 6 ns loop and keeps some 16 % of vos to go
    assert hand_zero(HOLD_MODEL | {"vos": 0.02}) == pytest.approx(0.02 * (1 - math.exp(-11.1 / 6)), rel=0.01)


def test_idd_of_the_supply_resistor(tmp_path):
    found = ngspice.values(ngspice.run(model_deck("hold_step_model", **HOLD_MODEL), tmp_path))
    assert found["idd_ma"] == [pytest.approx(1.0, rel=0.01)]


def test_failed_measure_voids_the_hold_figures(tmp_path):
    short = cut_short(model_deck("hold_step_model", **HOLD_MODEL), "300n")
    with pytest.raises(DesignError, match="vd_zero"):
        ngspice.run(short, tmp_path)
    log = (tmp_path / "run.log").read_text()
    with pytest.raises(DesignError, match="measure vd_zero failed"):
        ngspice.values(log)
    assert "settle_err_mv =" not in log and "full_scale_err_mv =" not in log


# CM STEP ON THE MODEL

CM_MODEL = {"kup": 0.05, "kdown": 0.03, "tau_ns": 5.0, "step_ps": 20}


def cm_plan():
    cases = [("setup", 0.0, 0.9, 0, frames.HOLD_NS)]
    cases += [(f"cm{tag}_{k}", 0.0, cm, frames.TRACK_NS, frames.HOLD_NS)
              for cm, tag in ((0.9, "09"), (1.0, "10"), (0.8, "08")) for k in range(2)]
    return frames.schedule(cases)


def hand_cm_errors_mv(params):
    """Each hold's |out_cm - 0.9| at its end, the input CM taken as a step at the middle of its edge."""
    plan = cm_plan()
    steps = plan.inputs()
    out_cm, found = 0.9, {}
    for index, frame in enumerate(plan.frames):
        time, _, vin_cm = steps[index]
        slope = params["kup"] if vin_cm > 0.9 else params["kdown"]
        level = 0.9 + slope * (vin_cm - 0.9)
        out_cm = level + (out_cm - level) * math.exp(-(frame.hold_end - time) / params["tau_ns"])
        found[frame.name] = 1e3 * abs(out_cm - 0.9)
        if index + 1 < len(steps):
            out_cm = level + (out_cm - level) * math.exp(-(steps[index + 1][0] - frame.hold_end) / params["tau_ns"])
    del found["setup"]
    return found


@pytest.mark.parametrize("kup, kdown, worst", [(0.05, 0.03, "cm10_1"), (0.02, 0.04, "cm08_1")])
def test_cm_err_takes_the_worst_hold(tmp_path, kup, kdown, worst):
    params = CM_MODEL | {"kup": kup, "kdown": kdown}
    hand = hand_cm_errors_mv(params)
    assert max(hand, key=hand.get) == worst
    found = ngspice.values(ngspice.run(model_deck("cm_step_model", **params), tmp_path))
    assert found["cm_err_mv"] == [pytest.approx(hand[worst], rel=0.02)]
    above = 1 if worst.startswith("cm10") else -1
    assert found[f"cm_{worst}"] == [pytest.approx(0.9 + above * hand[worst] / 1e3, abs=2e-5)]


def test_hand_cm_figures_are_the_expected_ones():
    hand = hand_cm_errors_mv(CM_MODEL)
    assert hand["cm09_0"] == pytest.approx(0.0, abs=1e-9)
    assert hand["cm10_0"] == pytest.approx(5 * (1 - math.exp(-12.45 / 5)), rel=1e-3)
    assert hand["cm10_0"] < hand["cm10_1"] < 5


def test_failed_measure_voids_the_cm_figure(tmp_path):
    short = cut_short(model_deck("cm_step_model", **CM_MODEL), "80n")
    with pytest.raises(DesignError, match="cm08"):
        ngspice.run(short, tmp_path)
    log = (tmp_path / "run.log").read_text()
    with pytest.raises(DesignError, match="measure cm_cm08_0 failed"):
        ngspice.values(log)
    assert "cm_err_mv =" not in log


# REAL BENCHES

def pwl(deck, source):
    """(time in ns, level) corners of a pwl source in a rendered deck."""
    line = next(line for line in deck.split("\n") if line.startswith(source + " "))
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]


def level_at(points, time):
    return next(v for t, v in reversed(points) if t <= time)


def spans(points):
    """(rise, fall) at 50 % of each edge of a 0 to 1 clock."""
    edges = [((t0 + t1) / 2, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    rises = [0.0] if points[0][1] == 1 else []
    rises += [t for t, v in edges if v == 1]
    return list(zip(rises, [t for t, v in edges if v == 0]))


def reads(deck, prefix):
    found = re.findall(rf"^meas tran {prefix}_(\w+) find \w+ at=([\d.]+)n$", deck, re.M)
    return {name: float(time) for name, time in found}


def printed(deck):
    return [line.split()[1] for line in deck.split("\n") if line.startswith("print ")]


def test_hold_step_prints_each_figure_once():
    deck = benches.render("hold_step", ROOT / "design/sizes.toml")
    assert printed(deck) == ["settle_err_mv", "full_scale_err_mv", "idd_ma", "trim_code"]
    assert " when" not in deck.lower() and "\nL" not in deck
    assert "\nVdd vdd 0 {vdd}\n" in deck and "abstol=1e-10" in deck


def test_hold_step_reads_at_the_schedule_times():
    deck = benches.render("hold_step", ROOT / "design/sizes.toml")
    holds, tracks = spans(pwl(deck, "Vph2")), spans(pwl(deck, "Vph1"))
    vind, vincm = pwl(deck, "Vind"), pwl(deck, "Vincm")
    early, final = reads(deck, "vd"), reads(deck, "final")
    zero = early.pop("zero")
    assert sorted(early) == sorted(final) and len(early) == 8
    assert zero == pytest.approx(holds[-1][1] - frames.EDGE_NS / 2, abs=1e-3) and level_at(vind, zero) == 0.0
    assert level_at(vind, holds[-2][0]) == 0.0

    combinations = set()
    for name, read in early.items():
        index = next(i for i, (rise, fall) in enumerate(holds) if rise < read < fall)
        rise, fall = holds[index]
        assert read == pytest.approx(rise + frames.HOLD_NS, abs=1e-3)
        assert final[name] == pytest.approx(fall - frames.EDGE_NS / 2, abs=1e-3)
        assert fall - rise == pytest.approx(LONG_NS, abs=1e-3)
        sign = level_at(vind, read)
        assert abs(sign) == FS and level_at(vind, holds[index - 1][0]) == -sign
        track = tracks[index][1] - tracks[index][0]
        combinations.add((sign, level_at(vincm, read), round(track, 3)))
    assert combinations == {(s, cm, t) for s in (FS, -FS) for cm in (1.0, 0.8) for t in (1.2, 2.4)}

    window = re.search(r"^meas tran idd_a avg i\(vdd\) from=([\d.]+)n to=([\d.]+)n$", deck, re.M)
    assert float(window[2]) - float(window[1]) == pytest.approx(12.5, abs=1e-3)
    assert float(window[2]) == pytest.approx(holds[-1][1] + frames.GAP_NS / 2, abs=1e-3)


def test_cm_step_prints_only_its_figure():
    deck = benches.render("cm_step", ROOT / "design/sizes.toml")
    assert printed(deck) == ["cm_err_mv"]
    assert " when" not in deck.lower() and "\nL" not in deck
    ends = [fall for _, fall in spans(pwl(deck, "Vph2"))]
    assert sorted(reads(deck, "cm").values()) == pytest.approx(ends[1:], abs=1e-3)


# SCHEDULE

def flat(rows):
    return [value for row in rows for value in row]


def test_schedule_of_a_small_case():
    plan = frames.schedule([("a", 0.0, 0.9, 0, 2.0), ("b", 0.6, 1.0, 1.2, 3.0)], setup_ns=1.0, rst_ns=0.5)
    first, second = plan.frames
    assert (first.start, first.hold_start, first.hold_end) == pytest.approx((0.0, 1.1, 3.1))
    assert (second.start, second.hold_start, second.hold_end) == pytest.approx((3.2, 4.5, 7.5))
    assert second.read_ns == pytest.approx(15.6) and plan.end_ns == pytest.approx(7.6)
    assert flat(plan.spans("ph1")) == pytest.approx([0.0, 1.0, 3.2, 4.4])
    assert flat(plan.spans("ph1e")) == pytest.approx([0.0, 1.0 - frames.LEAD_NS, 3.2, 4.4 - frames.LEAD_NS])
    assert flat(plan.spans("ph2")) == pytest.approx([1.1, 3.1, 4.5, 7.5])
    assert plan.spans("rst") == [(0.0, 0.5)]
    assert flat(plan.inputs()) == pytest.approx([-0.05, 0.0, 0.9, 3.15, 0.6, 1.0])


@pytest.mark.parametrize("cases, settings", [
    ([], {}),
    ([("a", 0.0, 0.9, 0, 2.0), ("a", 0.6, 1.0, 1.2, 3.0)], {}),
    ([("a", 0.0, 0.9, 0, 2.0)], {"setup_ns": 1.0, "rst_ns": 1.0}),
    ([("a", 0.0, 0.9, 0, 2.0), ("b", 0.6, 1.0, 0, 3.0)], {}),
    ([("a", 0.0, 0.9, 0, 2.0), ("b", 0.6, 1.0, 1.2, 0)], {}),
    ([("a", 0.0, 0.9, 0, 0)], {}),
])
def test_schedule_refuses(cases, settings):
    with pytest.raises(DesignError):
        frames.schedule(cases, **settings)
