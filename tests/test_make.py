"""make on a scratch clone: its own set-up first, and no stale output after a failed recipe."""

import os
import shutil
import subprocess

from conftest import ROOT

# the tables are taken as built, so that only netlist and benches run
KEEP = ["-o", "build/gmid/mismatch.toml"]
OLD = 978307200  # 2001-01-01


def scratch_clone(tmp_path):
    tree = tmp_path / "clone"
    for name in ("tolerant_fold", "templates", "design", "signoff"):
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml", "doc/sizing.md"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)

    # sources older than the committed sizing, as in a clone whose sizing is current
    for path in tree.rglob("*"):
        os.utime(path, (OLD, OLD))
    for name in ("design/sizes.toml", "doc/sizing.md"):
        (tree / name).touch()
    (tree / "build").mkdir()
    (tree / "build/.setup").touch()
    return tree


def make(tree, *arguments):
    # a clean environment: under `make test`, MAKEFLAGS and MAKELEVEL would reach this make too
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "HOME": str(tree)}
    return subprocess.run(["make", "--no-print-directory", *KEEP, *arguments], cwd=tree, capture_output=True,
                          text=True, env=environment)


def test_a_fresh_clone_sets_itself_up_first(tmp_path):
    tree = scratch_clone(tmp_path)
    (tree / "build/.setup").unlink()
    planned = make(tree, "-n", "all")
    assert planned.returncode == 0
    assert planned.stdout.splitlines()[0] == "python3 -m pip install -q -e '.[test]'"


def test_a_failed_netlist_leaves_nothing_that_looks_current(tmp_path):
    tree = scratch_clone(tmp_path)
    assert make(tree, "netlist", "benches").returncode == 0
    sizes = tree / "design/sizes.toml"
    text = sizes.read_text()
    start = text.index("[device.SW_MS]\n")
    end = text.index("\n[", start + 1) + 1
    sizes.write_text(text[:start] + text[end:])
    before = (tree / "build/netlist/boot_switch.spice").read_text()

    first = make(tree, "netlist", "benches")
    second = make(tree, "netlist", "benches")
    for done in (first, second):
        assert done.returncode != 0
        assert "Nothing to be done" not in done.stdout + done.stderr
        errors = [line for line in done.stderr.splitlines() if line.startswith("tolerant-fold")]
        assert len(errors) == 1 and "SW_MS" in errors[0]
    assert (tree / "build/netlist/boot_switch.spice").read_text() == before
