"""The operating-point proof: the 15 % bar, the worst figure, bad predict tables, signoff/pending, the note's section;
one run of `tolerant-fold prove` on tests/cases/proof/sizes.toml (three ngspice runs, some 5 s)."""

import csv

import pytest

from tolerant_fold import DesignError, benches, cli, proof
from conftest import ROOT

CASES = ROOT / "tests/cases/proof"
SIZES = CASES / "sizes.toml"
PLANTED_OFF = {("M3", "gds", "ff"), ("M9", "gm", "ss")} | {("MB6", q, c) for q in ("id", "gm", "gds")
                                                             for c in ("tt", "ss", "ff")}


def prediction(id_a=1e-4, gm_s=1e-3, gds_s=1e-5, corners=("tt",)):
    return {"kind": "nfet", "note": "", "corners": {c: {"id": id_a, "gm": gm_s, "gds": gds_s} for c in corners}}


def simulated(values, corner="tt"):
    """{corner: {device: {quantity: value}}} from {device: (id, gm, gds)}."""
    return {corner: {device: dict(zip(("id", "gm", "gds"), three)) for device, three in values.items()}}


def row(device, error_pct, corner="tt", quantity="gm"):
    return proof.Row(device, corner, quantity, 1.0, 1.0 + error_pct / 100, error_pct, abs(error_pct) <= 15)


# THE BAR

@pytest.mark.parametrize("factor, ok", [(1.151, False), (0.849, False), (1.149, True), (0.851, True),
                                        (1.15, True), (0.85, True)],
                         ids=["+15.1", "-15.1", "+14.9", "-14.9", "+15.0", "-15.0"])
def test_bar_at_15_percent_either_sign(factor, ok):
    rows = proof.proof_rows({"M1": prediction()}, simulated({"M1": (1e-4, 1e-3 * factor, 1e-5)}))
    gm = [r for r in rows if r.quantity == "gm"][0]
    assert gm.error_pct == pytest.approx(100 * (factor - 1))
    assert gm.ok is ok
    assert [r.ok for r in rows if r.quantity != "gm"] == [True, True]
    assert proof.figures_off(rows) == ([] if ok else [gm])


def test_relative_error_by_hand():
    assert proof.relative_error(1.182e-5, 1e-5) == pytest.approx(0.182)
    assert proof.relative_error(0.8e-3, 1e-3) == pytest.approx(-0.2)


# THE WORST FIGURE

@pytest.mark.parametrize("errors", [(+10.0, -18.0), (-18.0, +10.0)])
def test_worst_of_two_in_either_order(errors):
    rows = [row("M1", errors[0], quantity="id"), row("M1", errors[1], quantity="gds")]
    assert proof.worst_row(rows).error_pct == -18.0


@pytest.mark.parametrize("order", [("M3", "M10", "MB2"), ("MB2", "M10", "M3"), ("M10", "MB2", "M3")])
def test_worst_among_devices_in_any_order(order):
    errors = {"M3": -4.0, "M10": 12.5, "MB2": 7.0}
    assert proof.worst_row([row(device, errors[device]) for device in order]).device == "M10"


@pytest.mark.parametrize("order", [("MB0", "M10", "M9"), ("M9", "MB0", "M10"), ("M10", "M9", "MB0")])
def test_worst_of_equal_errors_is_first_in_device_order(order):
    # M9 before M10 (by number, not by text) before MB0; +9 and -9 are equally far off
    errors = {"M9": -9.0, "M10": 9.0, "MB0": 9.0}
    assert proof.worst_row([row(device, errors[device]) for device in order]).device == "M9"


def test_worst_leaves_out_rows_without_prediction():
    rows = proof.proof_rows({"M1": prediction(), "MB6": dict(prediction(corners=()), note="outside the bins")},
                            simulated({"M1": (1e-4, 1.1e-3, 1e-5), "MB6": (2e-5, 5e-5, 1e-6)}))
    assert proof.worst_row(rows)[:3] == ("M1", "tt", "gm")


# PREDICT TABLES

def test_fixture_reads_with_every_device():
    found = proof.read_predictions(SIZES)
    assert sorted(found, key=benches.device_order) == [f"M{k}" for k in range(11)] + [f"MB{k}" for k in range(9)]
    assert found["MB6"]["corners"] == {} and "could not predict" in found["MB6"]["note"]
    assert all(set(found["M3"]["corners"][c]) == {"id", "gm", "gds"} for c in proof.CORNERS)


@pytest.mark.parametrize("old, new, key", [
    ("[device.M3.predict.ff]\n", "[device.M3.predict.fff]\n", "device.M3.predict.ff"),      # table missing
    ("[device.M3.predict.ff]\nid_a", "[device.M3.predict.ff]\nida", "device.M3.predict.ff.id_a"),
    ("[device.M5.predict.ss]\nid_a = ", "[device.M5.predict.ss]\nid_a = \"1e-4\"\n#", "device.M5.predict.ss.id_a"),
    ("[device.M7.predict.tt]\nid_a = ", "[device.M7.predict.tt]\nid_a = 0\n#", "device.M7.predict.tt.id_a"),
    ("[device.M7.predict.tt]\nid_a = ", "[device.M7.predict.tt]\nid_a = -1e-4\n#", "device.M7.predict.tt.id_a"),
    ("predict_note = \"planted", "predict_note = 3\n#", "device.MB6.predict_note"),
    ("[device.M0.predict.tt]\n", "[device.M0.predict]\ntt = 1\n[device.M0.predict.x]\n", "device.M0.predict.tt"),
    ("[device.M1]\n", "[device.M1\n", ""),                                                   # garbled TOML
])
def test_bad_predict_table_stops_naming_file_and_key(tmp_path, old, new, key):
    text = SIZES.read_text()
    assert old in text
    bad = tmp_path / "sizes.toml"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError) as stop:
        proof.read_predictions(bad)
    assert str(bad) in str(stop.value) and key in str(stop.value)


def test_missing_sizes_stops_naming_file(tmp_path):
    with pytest.raises(DesignError, match="none.toml: file not found"):
        proof.read_predictions(tmp_path / "none.toml")


def test_device_without_prediction_is_a_failing_row():
    rows = proof.proof_rows({"MB6": dict(prediction(corners=()), note="outside the bins")},
                            simulated({"MB6": (2e-5, 5e-5, 1e-6)}))
    assert [(r.quantity, r.predicted, r.ok, r.note) for r in rows] == [
        ("id", None, False, "outside the bins"), ("gm", None, False, "outside the bins"),
        ("gds", None, False, "outside the bins")]
    assert proof.figures_off(rows) == rows and proof.worst_row(rows) is None


# SIMULATION DECK AND PARSING

def test_op_deck_reads_every_device_by_kind():
    deck = benches.op_deck("* b\nR1 a 0 1\n.control\nac dec 1 1 2\n.endc\n", {"M3": "pfet", "MB0": "nfet"})
    assert "let gds_m3 = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gds]" in deck
    assert "let id_mb0 = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "ac dec" not in deck and "\nop\n" in deck


def test_quantity_not_printed_stops():
    with pytest.raises(DesignError, match="gds_m3"):
        proof.simulated_point({"id_m3": [-3e-4], "gm_m3": [3e-3]}, ["M3"], "tt")


# SIGNOFF/PENDING

def pending_file(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("# open items\nunbuilt:prove   not built yet\n" + "".join(line + "\n" for line in lines))
    return proof.read_pending(path)


def test_pending_missing_and_stale_rows(tmp_path):
    rows = [row("M3", 18.2, "ff", "gds"), row("M9", -3.0, "ss", "gm"), row("M1", 2.0)]
    pending = pending_file(tmp_path, "proof:M9:gm:ss  -20.0 % off", "proof:M4:id:tt  gone")
    problems = proof.pending_problems(rows, pending)
    assert len(problems) == 3
    assert problems[0].startswith("missing in signoff/pending: proof:M3:gds:ff  +18.2 %")
    assert problems[1].startswith("stale in signoff/pending (line 3): proof:M9:gm:ss")
    assert problems[2].startswith("stale in signoff/pending (line 4): proof:M4:id:tt")


def test_pending_rows_standing_for_every_figure_off_pass(tmp_path):
    rows = [row("M3", 18.2, "ff", "gds"), row("M1", 2.0)]
    assert proof.pending_problems(rows, pending_file(tmp_path, "proof:M3:gds:ff  +18.2 % off")) == []


def test_pending_row_of_a_corner_not_run_is_not_a_pass(tmp_path):
    problems = proof.pending_problems([row("M1", 2.0)], pending_file(tmp_path, "proof:M3:gds:ff  +18.2 % off"))
    assert len(problems) == 1 and problems[0].startswith("not checked")


@pytest.mark.parametrize("line", ["proof:M3:gds  no corner", "proof:M3:vth:ff  no such quantity",
                                  "proof:M3:gds:ff", "proof:M3:gds:ff  a\nproof:M3:gds:ff  b"])
def test_garbled_pending_row_stops(tmp_path, line):
    with pytest.raises(DesignError, match="pending:"):
        pending_file(tmp_path, line)


# THE NOTE'S SECTION

BEFORE = "# fc_ota sizing\n\n## Devices\n\n| a | b |\n"
AFTER = "\n## Later\n\ntext after\n"


def test_section_replaced_between_markers_rest_unchanged():
    text = BEFORE + "<!-- proof -->\n## Operating-point proof\n\nold\n<!-- /proof -->\n" + AFTER
    new = proof.replace_section(text, "## Operating-point proof\n\nnew\n")
    assert new == BEFORE + "<!-- proof -->\n## Operating-point proof\n\nnew\n<!-- /proof -->\n" + AFTER


def test_section_appended_with_markers_when_absent():
    new = proof.replace_section(BEFORE, "## Operating-point proof\n\nnew\n")
    assert new == BEFORE + "\n<!-- proof -->\n## Operating-point proof\n\nnew\n<!-- /proof -->\n"
    assert proof.replace_section(new, "## Operating-point proof\n\nnew\n") == new


@pytest.mark.parametrize("text", [BEFORE + "<!-- proof -->\n", BEFORE + "<!-- /proof -->\n<!-- proof -->\n",
                                  "<!-- proof -->\n<!-- /proof -->\n" * 2])
def test_garbled_markers_stop(text):
    with pytest.raises(DesignError, match="<!-- proof -->"):
        proof.replace_section(text, "x\n", "sizing.md")


def test_section_names_run_bar_worst_and_figures_off():
    rows = [row("M3", 18.2, "ff", "gds"), row("M1", 2.0, "ff"), row("M1", -0.01, "ff", "id"),
            row("M1", 0.0, "ff", "gds"), row("M3", 1.0, "ff", "id"), row("M3", 1.0, "ff", "gm")]
    stamp = {"command": "tolerant-fold prove", "date": "2025-01-01 00:00 UTC",
             "simulator": "ngspice-45 : Circuit level simulation program", "host": "rig7", "kit": "sky130A"}
    text = proof.section_md(rows, stamp, SIZES)
    assert text.startswith("## Operating-point proof\n")
    assert "`tolerant-fold prove` with ngspice-45" in text and "2025-01-01" not in text and "rig7" not in text
    assert "| M1 | 0.0 / +2.0 / 0.0 |" in text and "| M3 | +1.0 / +1.0 / **+18.2** |" in text
    assert "Worst figure: M3 gds at ff, +18.2 %" in text
    assert "5 of 6 figures within 15 %" in text and "- M3 gds ff: +18.2 %" in text


# ONE RUN ON THE FIXTURE

def test_prove_on_fixture(tmp_path, capsys):
    """tests/cases/proof/sizes.toml predicts the simulation itself but for the planted figures (README.md)."""
    doc = tmp_path / "sizing.md"
    doc.write_text(BEFORE)
    code = cli.main(["--out", str(tmp_path / "build"), "--sizes", str(SIZES), "prove",
                     "--pending", str(CASES / "pending"), "--doc", str(doc)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "prove: worst M9 gm ss -20.0 %" in out and "prove: 169 of 180 figures within 15 %" in out
    lines = (tmp_path / "build/gmid/proof.csv").read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert len(rows) == 20 * 3 * 3
    assert all(float(r["simulated"]) > 0 for r in rows)                        # a number for every device
    assert {(r["device"], r["quantity"], r["corner"]) for r in rows if r["ok"] == "false"} == PLANTED_OFF
    assert all(abs(float(r["error_pct"])) < 0.5 for r in rows if r["error_pct"]
               and (r["device"], r["corner"], r["quantity"]) not in {("M1", "tt", "id"), ("M5", "tt", "gm")}
               and r["ok"] == "true")
    text = doc.read_text()
    assert text.startswith(BEFORE) and "<!-- proof -->\n## Operating-point proof" in text
    assert sorted(path.name for path in (tmp_path / "build/proof").iterdir()) == \
        ["fc_ota.spice", "ff", "ota_ac.sp", "ota_ac_op.sp", "ss", "tt"]
