"""Each wrong input of a verb ends in one line on stderr and a non-zero exit."""

import os
import subprocess
import sys

import pytest

from tolerant_fold import cli
from conftest import ROOT

RUN = ROOT / "doc/runs/sample_hold_7e83381.csv"


def run(capsys, *argv):
    code = cli.main([str(arg) for arg in argv])
    err = capsys.readouterr().err
    return code, err.splitlines()


def values_without(tmp_path, corner=None, replace=None):
    lines = RUN.read_text().splitlines()
    if corner:
        lines = [line for line in lines if line.split(",")[1] != corner]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# TABLE

def test_table_with_a_corner_missing_stops(capsys, tmp_path):
    path = values_without(tmp_path, corner="ss_1v62_85")
    code, err = run(capsys, "table", "sample_hold", "--values", path, "--rows", "ota_dc_gain")
    assert code == 2
    assert err == [f"tolerant-fold table: error: {path}: no figures for corner ss_1v62_85 of signoff/sample_hold.toml"]


def test_table_against_a_run_with_a_corner_missing_stops(capsys, tmp_path):
    path = values_without(tmp_path, corner="tt")
    code, err = run(capsys, "table", "sample_hold", "--values", RUN, "--against", path, "--rows", "ota_dc_gain")
    assert code == 2 and err == [f"tolerant-fold table: error: {path}: no figures for corner tt of signoff/sample_hold.toml"]


def test_table_with_a_corner_of_another_configuration_stops(capsys, tmp_path):
    path = values_without(tmp_path, replace=(",tt_1v62_m40,", ",tt_1v62_m45,"))
    code, err = run(capsys, "table", "sample_hold", "--values", path, "--rows", "ota_dc_gain")
    assert code == 2 and len(err) == 1 and "no figures for corner tt_1v62_m40" in err[0]


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_table_with_a_value_not_finite_stops(capsys, tmp_path, text):
    path = values_without(tmp_path, replace=("ota_dc_gain,tt,67.65712", f"ota_dc_gain,tt,{text}"))
    assert f"ota_dc_gain,tt,{text}," in path.read_text()
    code, err = run(capsys, "table", "sample_hold", "--values", path, "--rows", "ota_dc_gain")
    assert code == 2 and err == [f"tolerant-fold table: error: {path}, line 2: value '{text}' is not a finite number"]
    code, err = run(capsys, "table", "sample_hold", "--values", RUN, "--against", path, "--rows", "ota_dc_gain")
    assert code == 2 and len(err) == 1 and "is not a finite number" in err[0]


def test_table_of_an_unknown_configuration_stops(capsys):
    code, err = run(capsys, "table", "nokit_block", "--values", RUN)
    assert code == 2 and err == [f"tolerant-fold table: error: {ROOT / 'signoff/nokit_block.toml'}: file not found"]


# STEP STUDY AND BENCHMARK

def test_step_study_without_its_run_folder_stops(capsys, tmp_path):
    code, err = run(capsys, "--out", tmp_path, "step-study", "--run-dir", tmp_path / "none")
    assert code == 2 and len(err) == 1
    assert err[0].startswith(f"tolerant-fold step-study: error: {tmp_path / 'none'}: no run.sp")
    assert not (tmp_path / "study").exists()


def test_bench_signoff_with_a_wrong_program_stops(capsys, tmp_path):
    code, err = run(capsys, "bench-signoff", "--signoff", tmp_path / "nonexistent/signoff")
    assert code == 2
    assert err == [f"tolerant-fold bench-signoff: error: {tmp_path / 'nonexistent/signoff'}: no such program "
                   "(not on PATH, or not an executable file)"]


# KIT AND OPTIONS

def test_kit_after_the_verb_is_taken(capsys):
    code, err = run(capsys, "size", "--kit", "nokit")
    assert code == 2 and err == ["tolerant-fold size: error: kit 'nokit' is not a sky130 kit"]


def test_option_after_the_verb_overrides_the_one_before(capsys, tmp_path):
    code, _ = run(capsys, "--out", tmp_path / "before", "netlist", "--out", tmp_path / "after", "fc_ota")
    assert code == 0
    assert (tmp_path / "after/netlist/fc_ota.spice").is_file() and not (tmp_path / "before").exists()


def test_kit_root_without_the_kit_says_so(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, err = run(capsys, "netlist", "--out", tmp_path / "build")
    assert code == 2
    assert err == [f"tolerant-fold netlist: error: kit 'sky130A' not found: PDK_ROOT={tmp_path} holds no "
                   "sky130A/libs.tech"]


# WORKING TREE

def fake_tree(tmp_path):
    tree = tmp_path / "clone"
    (tree / "design").mkdir(parents=True)
    (tree / "pyproject.toml").write_text('[project]\nname = "tolerant-fold"\n')
    return tree


def test_default_paths_follow_the_working_tree(tmp_path):
    tree = fake_tree(tmp_path)
    (tree / "design/sub").mkdir()
    shown = subprocess.run([sys.executable, "-c", "import tolerant_fold; print(tolerant_fold.ROOT)"],
                           cwd=tree / "design/sub", capture_output=True, text=True, check=True,
                           env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert shown.stdout.strip() == str(tree)


def test_outside_a_working_tree_nothing_is_written(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tolerant_fold", "netlist"], cwd=tmp_path, capture_output=True,
                          text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"]})
    assert done.returncode == 2 and not list(tmp_path.iterdir())
    assert done.stderr.splitlines() == [f"tolerant-fold netlist: error: {tmp_path} is not inside a tolerant-fold "
                                        "working tree (no pyproject.toml of tolerant-fold here or above)"]
