import pytest

from tolerant_fold import DesignError, ROOT, cli, corner_table
from tolerant_fold.sizing import switches

VGS = {"vgs_in_end_v": 1.45, "vgs_top_end_v": 1.46, "vgs_flip_end_v": 1.47, "vgs_short_end_v": 1.48}
RON = {"inu": 64.0, "ind": 56.0, "topu": 62.0, "topd": 61.0, "flipu": 63.0, "flipd": 57.0, "shorta": 60.0,
       "shortb": 59.0}


def log_text(ron=RON, vgs=VGS, printed=None):
    """A switch_track log as ngspice writes it: meas lines, then the printed figures."""
    lines = ["Circuit: * switch_track", ""]
    for label, ohm in ron.items():
        lines += [f"va0_{label}             =  1.000000e-05", f"va1_{label}             =  {1e-5 + ohm * 1e-4:e}",
                  f"ia0_{label}             =  0.000000e+00", f"ia1_{label}             =  1.000000e-04"]
    lines += [f"{name:<20}=  {value:e}" for name, value in vgs.items()]
    worst = {name: max(ron[label] for label in labels) for name, labels in corner_table.TRACK_PRINTED.items()}
    lines += [f"{name} = {value:.10e}" for name, value in (printed or worst).items()]
    return "\n".join(lines) + "\n"


def run_folder(root, corners, text=None):
    for corner in corners:
        folder = root / "spec/switch_track" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text or log_text())
    return root


# WRITER

def test_figures_from_a_log(tmp_path):
    logs = corner_table.track_logs([run_folder(tmp_path, ["ss_1v62_m40"])])
    figures = corner_table.track_figures(logs["ss_1v62_m40"])
    assert set(figures) == set(corner_table.TRACK_FIGURES)
    assert figures["vgs_in_end_v"] == 1.45
    assert figures["ron_topd"] == pytest.approx(61.0, rel=1e-6)


def test_csv_round_trip_over_two_folders(tmp_path):
    logs = corner_table.track_logs([run_folder(tmp_path / "a", ["tt"]), run_folder(tmp_path / "b", ["ss_1v62_m40"])])
    path = tmp_path / "track.csv"
    path.write_text(corner_table.track_csv(logs))
    found = corner_table.read_track_csv(path)
    assert list(found) == ["ss_1v62_m40", "tt"]
    assert found["tt"]["ron_inu"] == pytest.approx(64.0, rel=1e-6)


def test_a_folder_without_a_log_stops(tmp_path):
    (tmp_path / "spec/switch_track/tt").mkdir(parents=True)
    with pytest.raises(DesignError, match="no spec/switch_track/CORNER/run.log"):
        corner_table.track_logs([tmp_path])
    with pytest.raises(DesignError, match="no such folder"):
        corner_table.track_logs([tmp_path / "absent"])


def test_one_corner_in_two_folders_stops(tmp_path):
    with pytest.raises(DesignError, match="switch_track at tt is in"):
        corner_table.track_logs([run_folder(tmp_path / "a", ["tt"]), run_folder(tmp_path / "b", ["tt"])])


@pytest.mark.parametrize("bad, message", [
    (("vgs_in_end_v        =  1.450000e+00", "vgs_in_end_v        =  1.45x0e+00"), "0 lines 'vgs_in_end_v"),
    (("ia1_inu             =  1.000000e-04", "ia1_inu             =  1.000000e-04\nia1_inu = 1e-4"),
     "2 lines 'ia1_inu"),
    (("ia1_flipd             =  1.000000e-04", "ia1_flipd             =  0.000000e+00"), "no current step in flipd"),
    (("Circuit: * switch_track", "Circuit: * switch_track\nError: measure  vgs_top_end_v  find(AT) : out of interval"),
     "measure vgs_top_end_v failed"),
])
def test_a_garbled_log_stops(tmp_path, bad, message):
    text = log_text()
    assert bad[0] in text
    logs = corner_table.track_logs([run_folder(tmp_path, ["tt"], text.replace(*bad, 1))])
    with pytest.raises(DesignError, match=message):
        corner_table.track_figures(logs["tt"])


@pytest.mark.parametrize("factor, holds", [(1 + 0.9e-3, True), (1 + 1.1e-3, False), (1 - 1.1e-3, False)])
def test_the_bench_maximum_must_agree_with_its_measures(tmp_path, factor, holds):
    printed = {name: max(RON[label] for label in labels) for name, labels in corner_table.TRACK_PRINTED.items()}
    printed["ron_top_ohm"] *= factor
    logs = corner_table.track_logs([run_folder(tmp_path, ["tt"], log_text(printed=printed))])
    if holds:
        corner_table.track_figures(logs["tt"])
    else:
        with pytest.raises(DesignError, match="ron_top_ohm"):
            corner_table.track_figures(logs["tt"])


def test_the_verb_writes_the_csv(tmp_path):
    runs = [run_folder(tmp_path / "ss", ["ss_1v62_m40"]), run_folder(tmp_path / "tt", ["tt"])]
    out = tmp_path / "doc/switch_track_x.csv"
    assert cli.main(["table", "switches", "--track-csv", str(out), "--runs", *map(str, runs)]) == 0
    assert set(corner_table.read_track_csv(out)) == {"ss_1v62_m40", "tt"}
    assert cli.main(["table", "switches", "--track-csv", str(out), "--runs", str(tmp_path / "none")]) == 2
    assert cli.main(["table", "switches", "--runs", *map(str, runs)]) == 2


# READER

def csv_text(corners=("ss_1v62_m40",), ron=RON):
    lines = ["corner,figure,value"]
    for corner in corners:
        lines += [f"{corner},{name},{value}" for name, value in VGS.items()]
        lines += [f"{corner},ron_{label},{value}" for label, value in ron.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("corner,figure,value", "corner,name,value"), "columns are"),
    (lambda text: text.replace("ron_ind,56.0", "ron_ind,5x6"), "'5x6' is not a number"),
    (lambda text: text.replace("ron_ind,56.0", "ron_ind,-56.0"), "not a number above 0"),
    (lambda text: text.replace("ron_ind,56.0", "ron_ind,nan"), "not a number above 0"),
    (lambda text: text.replace("ss_1v62_m40,ron_ind,56.0\n", ""), "ss_1v62_m40 has no ron_ind"),
    (lambda text: text.replace("ron_ind,56.0", "ron_inx,56.0"), "'ron_inx' is not a switch_track figure"),
    (lambda text: text + "ss_1v62_m40,ron_ind,57.0\n", "ron_ind at ss_1v62_m40 a second time"),
    (lambda text: text.replace("ss_1v62_m40,ron_ind", ",ron_ind"), "no corner"),
    (lambda text: "corner,figure,value\n", "no figures"),
])
def test_a_garbled_csv_stops(tmp_path, edit, message):
    path = tmp_path / "track.csv"
    path.write_text(edit(csv_text()))
    with pytest.raises(DesignError, match=message):
        corner_table.read_track_csv(path)


def test_a_missing_csv_stops(tmp_path):
    with pytest.raises(DesignError, match="file not found"):
        corner_table.read_track_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("up, down", [(62.0, 61.0), (61.0, 62.0)])
def test_the_worse_instance_is_shown_in_either_order(tmp_path, up, down):
    path = tmp_path / "track.csv"
    path.write_text(csv_text(ron=RON | {"topu": up, "topd": down, "shorta": down, "shortb": up}))
    found = switches.simulated(path, "ss_1v62_m40")
    assert found["top_plate"] == {"vgs_v": 1.46, "ron_ohm": 62.0}
    assert found["output_short"]["ron_ohm"] == 62.0
    assert found["input"]["ron_ohm"] == 64.0


def test_a_corner_the_csv_lacks_stops(tmp_path):
    path = tmp_path / "track.csv"
    path.write_text(csv_text(corners=("tt",)))
    with pytest.raises(DesignError, match="no figures at ss_1v62_m40"):
        switches.simulated(path, "ss_1v62_m40")


def test_the_committed_run_reads():
    t = switches.read_targets(ROOT / "design/targets.toml")
    found = switches.simulated(ROOT / t["switch.track_run"], "ss_1v62_m40")
    assert set(found) == set(switches.SIMULATED)


# SWITCH TABLE

def test_the_switch_table_prints_the_simulated_figures():
    from tolerant_fold.sizes import read_sizes
    sizes = read_sizes(ROOT / "design/sizes.toml")
    rows = switches.switch_table(sizes, simulated={"input": {"vgs_v": 1.449, "ron_ohm": 63.6}})
    cells = {row.split(" | ")[0].strip("| "): row.split(" | ") for row in rows[2:]}
    assert (cells["input"][6], cells["input"][10]) == ("1.449", "64")
    assert (cells["flip"][6], cells["flip"][10]) == ("-", "-")
    with pytest.raises(DesignError, match="simulated figures for nowhere"):
        switches.switch_table(sizes, simulated={"nowhere": {"vgs_v": 1.4, "ron_ohm": 60.0}})
