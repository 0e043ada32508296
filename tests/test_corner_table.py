"""The sign-off corner table: figures copied from spec/values.csv, never retyped."""

import pytest

from tolerant_fold import DesignError, corner_table

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + text)
    return path


def test_table_keeps_file_order_and_values(tmp_path):
    path = write(tmp_path, "gain,ss,61.234,dB,layout\ngain,tt,66.5,dB,layout\npm,ss,65.04,deg,layout\n"
                           "pm,tt,70.1,deg,layout\n")
    text = corner_table.corner_table_md(corner_table.read_values(path), ["gain", "pm"])
    assert text.splitlines()[2:] == ["| ss | 61.23 | 65.04 |", "| tt | 66.50 | 70.10 |"]


def test_rows_in_either_order(tmp_path):
    values = corner_table.read_values(write(tmp_path, "gain,tt,66.5,dB,layout\npm,tt,70.1,deg,layout\n"))
    assert corner_table.corner_table_md(values, ["pm", "gain"]).splitlines()[2] == "| tt | 70.10 | 66.50 |"


def test_missing_figure_stops(tmp_path):
    values = corner_table.read_values(write(tmp_path, "gain,tt,66.5,dB,layout\npm,ss,65,deg,layout\n"))
    with pytest.raises(DesignError, match="corner tt has no figure for pm"):
        corner_table.corner_table_md(values, ["gain", "pm"])


def test_garbled_value_stops_naming_file_and_line(tmp_path):
    path = write(tmp_path, "gain,tt,sixty,dB,layout\n")
    with pytest.raises(DesignError, match=f"{path}, line 2"):
        corner_table.read_values(path)


def test_wrong_columns_and_missing_file_stop(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(DesignError, match="columns"):
        corner_table.read_values(path)
    with pytest.raises(DesignError, match="file not found"):
        corner_table.read_values(tmp_path / "none.csv")


def test_change_is_after_minus_before_and_largest_in_either_order(tmp_path):
    before = corner_table.read_values(write(tmp_path, "gain,ss,61.0,dB,layout\ngain,tt,66.0,dB,layout\n"))
    after = {"ss": {"gain": 61.3}, "tt": {"gain": 65.5}}
    text = corner_table.change_table_md(before, after, ["gain"], digits=2)
    assert "| ss | 61.00 | 61.30 | +0.30 |" in text and "| tt | 66.00 | 65.50 | -0.50 |" in text
    assert text.rstrip().endswith("gain -0.50 at tt.")
    flipped = {"ss": {"gain": 60.5}, "tt": {"gain": 66.3}}
    assert corner_table.change_table_md(before, flipped, ["gain"], digits=2).rstrip().endswith("gain -0.50 at ss.")


def test_change_table_stops_on_a_corner_or_row_in_one_run_only(tmp_path):
    before = {"tt": {"gain": 66.0}, "ss": {"gain": 61.0}}
    with pytest.raises(DesignError, match="differ in corners: ss"):
        corner_table.change_table_md(before, {"tt": {"gain": 66.0}}, ["gain"])
    with pytest.raises(DesignError, match="corner tt has no figure for pm"):
        corner_table.change_table_md({"tt": {"gain": 66.0}}, {"tt": {"gain": 66.0, "pm": 65.0}}, ["pm"])


def test_statistic_over_samples_has_no_line_and_a_corner_still_needs_every_row(tmp_path):
    text = ("gain,tt,66.5,dB,schematic\ngain,ss,61.2,dB,schematic\n"
            'offset,"tt, 3sigma of 40 samples",-4.4,mV,schematic\noffset,"tt, 3sigma of 40 samples",4.3,mV,schematic\n')
    values = corner_table.read_values(write(tmp_path, text))
    assert corner_table.corner_table_md(values, ["gain"]).splitlines()[2:] == ["| tt | 66.50 |", "| ss | 61.20 |"]
    with pytest.raises(DesignError, match="corner tt has no figure for offset"):
        corner_table.corner_table_md(values, ["gain", "offset"])


def test_change_table_leaves_statistics_out_of_the_corners(tmp_path):
    before = {"tt": {"gain": 66.0}}
    after = {"tt": {"gain": 66.2}, "tt, 3sigma of 40 samples": {"offset": 4.3}}
    assert "| tt | 66.00 | 66.20 | +0.20 |" in corner_table.change_table_md(before, after, ["gain"], digits=2)
    with pytest.raises(DesignError, match="differ in corners: ss"):
        corner_table.change_table_md({"tt": {"gain": 66.0}, "ss": {"gain": 61.0}}, after, ["gain"])
