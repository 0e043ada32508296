import itertools
import tomllib

from tolerant_fold import ROOT

SIGNOFF = ROOT / "signoff"


def config(name):
    return tomllib.loads((SIGNOFF / name).read_text())


def test_crossings_are_each_process_with_the_other_sides_passives():
    corners = [corner for corner in config("crossings.toml")["corner"] if corner["name"] != "tt"]
    found = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in corners}
    passives = {"ss": "low", "ff": "high", "sf": "low", "fs": "high"}
    wanted = {(process, vdd, temp, rc, rc) for (process, rc), vdd, temp
              in itertools.product(passives.items(), (1.62, 1.98), (-40, 85))}
    assert len(corners) == len(found) == 16
    assert found == wanted
    assert all(c["params"] == {"cload": 1e-12} for c in corners)


def test_crossings_are_none_of_the_specification_corners():
    locked = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap"))
              for c in config("fc_ota.limits.toml")["corner"]}
    crossings = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap"))
                 for c in config("crossings.toml")["corner"] if c["name"] != "tt"}
    assert not crossings & locked


def test_fc_ota_crossings_judge_the_specifications_ota_ac_rows():
    own = config("fc_ota_crossings.toml")
    locked = [row for row in config("fc_ota.limits.toml")["spec"] if row["figure"].startswith("ota_ac.")]
    assert own["spec"] == locked
    assert [bench["name"] for bench in own["bench"]] == ["ota_ac"]
    assert own["cell"] == config("fc_ota.toml")["cell"]
    assert own["spice"] == config("fc_ota.toml")["spice"]
    assert "corner" not in own


def test_switches_crossings_keep_the_switches_cells_benches_and_rows():
    own, main = config("switches_crossings.toml"), config("switches.toml")
    for key in ("cell", "bench", "spec"):
        assert own[key] == main[key]
    assert set(own) == {"include", "cell", "bench", "spec"}
