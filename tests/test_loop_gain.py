import cmath
import math
import re
from pathlib import Path

import pytest

from tolerant_fold import DesignError, benches, ngspice
from conftest import ROOT

CASES = Path(__file__).parent / "cases"
SIZES = ROOT / "design/sizes.toml"
LOOP = {"a": 1000, "c1": 1.59155e-9, "c2": 2e-12, "ro": 100, "cs": 0.5e-12, "cx": 0.5e-12, "gflip": 2.5e-3,
        "vtflip": 0.5, "gate_p": 2.5, "gate_n": 2.5, "gate_cmh": 2.4, "gate_cmap": 2.2, "gate_cman": 2.1}
LBIG = 1e9


def model_run(bench, case, params, folder, edit=None):
    """The rendered bench around a bench-only model of sample_hold, at 1.8 V and a 1 pF load."""
    body = benches.render(bench, SIZES).split("\n", 1)[1]
    if edit:
        body = edit(body)
    values = " ".join(f"{name}={value:g}" for name, value in params.items())
    text = f"* {bench} on {case}\n.param vdd=1.8 cload=1e-12 {values}\n" + (CASES / case / "model.spice").read_text() + body
    return ngspice.run(text, folder)


# LOOP BY HAND

def hand_loop(f, p):
    """Differential half circuit: T = a H Zl/(ro + Zl) Zx/(rf + Zcs + Zx), and A without the feedback divider."""
    s = 2j * math.pi * f
    stage = p["a"] / ((1 + s * 1e3 * p["c1"]) * (1 + s * 1e3 * p["c2"]))
    rf = 1 / (p["gflip"] * (p["gate_p"] - p["vtflip"]))
    zcs = 1 / (s * p["cs"])
    zx = 1 / (s * p["cx"] + 1 / (s * LBIG + 1e-3))
    zl = 1 / (s * 1e-12 + 1 / (rf + zcs + zx))
    out = stage * zl / (p["ro"] + zl)
    return out * zx / (rf + zcs + zx), out


def hand_figures(p):
    low, high = 1e5, 1e10
    for _ in range(200):  # bisection on |T| = 1, a fixed count of steps
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_loop(middle, p)[0]) > 1 else (low, middle)
    loop, _ = hand_loop(low, p)
    return 20 * math.log10(abs(hand_loop(1e3, p)[1])), low / 1e6, 180 + math.degrees(cmath.phase(loop))


def test_hand_loop_is_the_expected_one():
    gain_db, ugf_mhz, pm_deg = hand_figures(LOOP)
    assert gain_db == pytest.approx(60.0, abs=0.01)
    assert ugf_mhz == pytest.approx(43.8, abs=0.1)
    assert pm_deg == pytest.approx(58.56, abs=0.01)


# LOOP GAIN ON THE MODEL

def test_loop_gain_matches_the_hand_loop(tmp_path):
    found = ngspice.values(model_run("loop_gain", "loop_gain_model", LOOP, tmp_path))
    gain_db, ugf_mhz, pm_deg = hand_figures(LOOP)
    assert found["ota_gain_db"] == [pytest.approx(gain_db, abs=0.05)]
    assert found["ugf_mhz"] == [pytest.approx(ugf_mhz, rel=0.01)]
    assert found["pm_deg"] == [pytest.approx(pm_deg, abs=0.5)]
    assert found["out_dm_mv"] == [pytest.approx(0.0, abs=1e-3)]
    assert found["out_cm_v"] == [pytest.approx(0.9, abs=1e-3)]


def swap_probe_sense(body):
    """The probes turned round: each injects at the flip switch's end and takes the output as its far side."""
    swap = {"outp": "fbp", "fbp": "outp", "outn": "fbn", "fbn": "outn"}
    return "\n".join(re.sub(r"\b(outp|fbp|outn|fbn)\b", lambda found: swap[found[1]], line)
                     if line.startswith(("Vtp ", "Vtn ", "Itp ", "Itn ", "let tv ")) else line
                     for line in body.split("\n"))


def test_swapped_probe_sense_reads_another_margin(tmp_path):
    pm_deg = hand_figures(LOOP)[2]
    try:
        found = ngspice.values(model_run("loop_gain", "loop_gain_model", LOOP, tmp_path, edit=swap_probe_sense))
    except DesignError:
        found = {}
    assert "Itp 0 fbp" in (tmp_path / "run.sp").read_text()
    assert "pm_deg" not in found or abs(found["pm_deg"][0] - pm_deg) > 5


def test_each_hold_gate_takes_its_own_hold_voltage(tmp_path):
    params = LOOP | {"gate_p": 2.5, "gate_n": 2.3}
    found = ngspice.values(model_run("loop_gain", "loop_gain_model", params, tmp_path))
    for name, level in (("p", 2.5), ("n", 2.3), ("cmh", 2.4), ("cmap", 2.2), ("cman", 2.1)):
        assert found[f"gate_{name}_v"] == [pytest.approx(level, abs=1e-3)]
        assert found[f"gate_dc_{name}_v"] == [pytest.approx(level, abs=1e-3)]
        # 1 MOhm inside the model: a gate held at another gate's voltage would draw 100 nA or more
        assert abs(found[f"i_lg{name}_na"][0]) < 2


def drop_gate_bias(body):
    return "\n".join(line for line in body.split("\n") if not line.startswith(("alter vgp", "alter vgn")))


def test_gate_left_unbiased_opens_the_loop(tmp_path):
    try:
        found = ngspice.values(model_run("loop_gain", "loop_gain_model", LOOP, tmp_path, edit=drop_gate_bias))
    except DesignError:
        found = {}
    assert "alter vgp" not in (tmp_path / "run.sp").read_text()
    assert "pm_deg" not in found or abs(found["pm_deg"][0] - hand_figures(LOOP)[2]) > 5


def test_gate_read_after_the_run_fails(tmp_path):
    def cut_short(body):
        tran = next(line for line in body.split("\n") if line.startswith("tran "))
        return body.replace(tran, tran.replace(tran.split()[2], "30n"))
    with pytest.raises(DesignError, match="gate_p_v|ngspice failed"):
        ngspice.values(model_run("loop_gain", "loop_gain_model", LOOP, tmp_path, edit=cut_short))
    assert "pm_deg =" not in (tmp_path / "run.log").read_text()


# OFFSET ON THE MODEL

@pytest.mark.parametrize("vos", [0.004, -0.004])
def test_offset_reads_the_injected_offset_with_its_sign(tmp_path, vos):
    found = ngspice.values(model_run("offset", "offset_model", {"vos": vos, "tau_ns": 1.0}, tmp_path))
    assert found["vos_mv"] == [pytest.approx(1e3 * vos * (1 - math.exp(-11.1)), rel=0.02)]


def test_offset_read_after_the_run_fails(tmp_path):
    def cut_short(body):
        tran = next(line for line in body.split("\n") if line.startswith("tran "))
        return body.replace(tran, tran.replace(tran.split()[2], "30n"))
    with pytest.raises(DesignError, match="vos_v"):
        ngspice.values(model_run("offset", "offset_model", {"vos": 0.004, "tau_ns": 1.0}, tmp_path, edit=cut_short))
    assert "vos_mv =" not in (tmp_path / "run.log").read_text()
