"""The package's import graph, sizes the templates miss, builds that stop whole, and files left alone when unchanged."""

import ast
import importlib
import os
import re
import shutil

import pytest

from tolerant_fold import cli, proof
from tolerant_fold.sizing import write
from conftest import ROOT

PACKAGE = ROOT / "tolerant_fold"
SIZES = ROOT / "design/sizes.toml"
LONG_AGO_NS = 1_000_000_000 * 10**9          # a file's time set back to 2001, so that a rewrite shows


# IMPORT GRAPH

def module_names():
    """{module: path} of every module of tolerant_fold, packages under their own name."""
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def imported(name, path, modules):
    """The package's modules that a module imports anywhere in its text, at its top or inside a function."""
    base = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            origin = ".".join(base[:len(base) - node.level + 1] + [node.module or ""]).strip(".") if node.level \
                else node.module
            found |= {f"{origin}.{alias.name}" if f"{origin}.{alias.name}" in modules else origin
                      for alias in node.names}
    parents = {".".join(module.split(".")[:k]) for module in found for k in range(1, module.count(".") + 1)}
    return {module for module in found | parents if module in modules and module != name}


def graph():
    modules = module_names()
    return {name: imported(name, path, modules) for name, path in modules.items()}


def cycles(edges):
    """Every group of modules that import each other in a circle (Tarjan's strongly connected components)."""
    index, low, stack, groups = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for other in sorted(edges[node]):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while not group or group[-1] != node:
                group.append(stack.pop())
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return groups


def reached(edges, start):
    seen, todo = set(), [start]
    while todo:
        for other in edges[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    return seen


def test_every_module_imports():
    for name in module_names():
        if name != "tolerant_fold.__main__":          # runs the command line
            importlib.import_module(name)


def test_cycle_finder_finds_a_planted_circle():
    edges = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert cycles(edges) == [["a", "b", "c"]]


def test_no_import_cycle():
    assert cycles(graph()) == []


def test_sizes_reader_sits_below_its_readers():
    edges = graph()
    readers = {"tolerant_fold.netlist", "tolerant_fold.benches", "tolerant_fold.proof", "tolerant_fold.hand_gain"}
    below = reached(edges, "tolerant_fold.sizes")
    assert not below & readers and not any(name.startswith("tolerant_fold.sizing") for name in below)
    assert all("tolerant_fold.sizes" in reached(edges, name) for name in readers | {"tolerant_fold.sizing.write"})
    assert "tolerant_fold.proof" not in reached(edges, "tolerant_fold.hand_gain")


# A SECTION THE TEMPLATES NEED, MISSING

def without(tmp_path, section, key=None):
    """design/sizes.toml with the table [section] dropped (or only its line key = ...), in tmp_path."""
    text = SIZES.read_text()
    table = re.compile(rf"^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*", re.M)
    body = table.search(text)[0]
    short = table.sub("", text) if key is None else text.replace(body, re.sub(rf"^{key} = .*\n", "", body, flags=re.M))
    assert short != text
    path = tmp_path / "sizes.toml"
    path.write_text(short)
    return path


def built(tmp_path):
    folder = tmp_path / "build"
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")) if folder.exists() else []


CASES = [  # verb, section, key, template named in the stop
    ("netlist", "cap.CM_C1", None, "templates/cells/sc_cmfb.spice.j2"),
    ("benches", "cap.CM_C1", None, "templates/cells/sc_cmfb.spice.j2"),
    ("netlist", "device.SW_MS", None, "templates/cells/boot_switch.spice.j2"),
    ("benches", "device.SW_MS", None, "templates/cells/boot_switch.spice.j2"),
    ("benches", "switch.output_short", None, "templates/benches/hold_tran.sp.j2"),
    ("benches", "switch.output_short", "load_f", "templates/benches/switch_track.sp.j2"),
]


@pytest.mark.parametrize("verb, section, key, template", CASES,
                         ids=[f"{verb}-{section}{'.' + key if key else ''}" for verb, section, key, _ in CASES])
def test_missing_size_stops_in_one_line_and_writes_nothing(capsys, tmp_path, verb, section, key, template):
    """tolerant-fold --sizes SIZES --out OUT VERB: exit 2, one line naming SIZES, the section and the template."""
    sizes = without(tmp_path, section, key)
    code = cli.main(["--sizes", str(sizes), "--out", str(tmp_path / "build"), verb])
    out, err = capsys.readouterr()
    missing = f"[{section}]" if key is None else f"{key} in [{section}]"
    assert (code, out, err) == (2, "", f"tolerant-fold {verb}: error: {sizes}: no {missing}, which {template} uses\n")
    assert built(tmp_path) == []


@pytest.mark.parametrize("verb", ["netlist", "benches"])
def test_stop_leaves_the_last_build_as_it_was(capsys, tmp_path, verb):
    """A good build, then one on sizes without [device.SW_MS]: exit 2, every file of the first kept, untouched."""
    assert cli.main(["--out", str(tmp_path / "build"), verb]) == 0
    files = [path for path in (tmp_path / "build").rglob("*") if path.is_file()]
    for path in files:
        os.utime(path, ns=(LONG_AGO_NS, LONG_AGO_NS))
    before = {path: path.read_bytes() for path in files}
    code = cli.main(["--sizes", str(without(tmp_path, "device.SW_MS")), "--out", str(tmp_path / "build"), verb])
    capsys.readouterr()
    assert code == 2
    assert {path: path.read_bytes() for path in files} == before
    assert all(path.stat().st_mtime_ns == LONG_AGO_NS for path in files)
    assert len(built(tmp_path)) == len(files) + 1          # the folder itself


# COMMITTED FILES LEFT ALONE WHEN UNCHANGED

def rows():
    return [proof.Row("M1", "tt", quantity, 1.0, 1.01, 1.0, True) for quantity in proof.QUANTITIES]


def stamp(date, host):
    return {"command": "tolerant-fold prove", "date": date, "simulator": "ngspice-45 : Circuit level simulation program",
            "host": host, "kit": "sky130A"}


def test_proof_section_of_two_runs_leaves_the_note_alone(tmp_path):
    """Two runs a day apart on two hosts: the second leaves the note byte-identical, with its time."""
    doc = tmp_path / "sizing.md"
    shutil.copy(ROOT / "doc/sizing.md", doc)
    proof.write_section(doc, proof.section_md(rows(), stamp("2025-01-01 00:00 UTC", "rig7"), SIZES))
    os.utime(doc, ns=(LONG_AGO_NS, LONG_AGO_NS))
    first = doc.read_bytes()
    proof.write_section(doc, proof.section_md(rows(), stamp("2025-01-02 09:30 UTC", "rig8"), SIZES))
    assert doc.read_bytes() == first and doc.stat().st_mtime_ns == LONG_AGO_NS
    assert b"rig7" not in first and b"2025-01-01" not in first


def test_prove_twice_on_the_committed_sizes_leaves_the_note_alone(capsys, tmp_path):
    """tolerant-fold --out OUT prove --doc DOC, twice: exit 0 both times, DOC unchanged by the second."""
    doc = tmp_path / "sizing.md"
    shutil.copy(ROOT / "doc/sizing.md", doc)
    command = ["--out", str(tmp_path / "build"), "prove", "--doc", str(doc)]
    assert cli.main(command) == 0
    os.utime(doc, ns=(LONG_AGO_NS, LONG_AGO_NS))
    first = doc.read_bytes()
    assert cli.main(command) == 0
    capsys.readouterr()
    assert doc.read_bytes() == first and doc.stat().st_mtime_ns == LONG_AGO_NS
    assert "# date: " in (tmp_path / "build/gmid/proof.csv").read_text()


def test_size_writer_leaves_unchanged_files_alone(tmp_path, monkeypatch):
    """write_outputs twice with the same texts: neither design/sizes.toml nor the note is rewritten."""
    monkeypatch.setattr(write, "sizes_toml", lambda result: "[ota]\nbeta = 0.5\n")
    monkeypatch.setattr(write, "sizing_md", lambda result, targets: "# note\n<!-- proof -->\nnone\n<!-- /proof -->\n")
    sizes, doc = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    write.write_outputs({}, {}, sizes, doc)
    doc.write_text(doc.read_text().replace("none", "a proof section"))
    for path in (sizes, doc):
        os.utime(path, ns=(LONG_AGO_NS, LONG_AGO_NS))
    write.write_outputs({}, {}, sizes, doc)
    assert doc.read_text() == "# note\n<!-- proof -->\na proof section\n<!-- /proof -->\n"
    assert sizes.stat().st_mtime_ns == doc.stat().st_mtime_ns == LONG_AGO_NS
