"""Layout generator (tolerant_fold/layout): every netlist transistor is drawn by Magic's generator at the
netlist's W and L, down to the kit's 0.15 um, the input pair is a common centroid with dummies, the guard ring
closes around the pair cell and opens when a segment is dropped, bad input stops naming the file with no half
output, and Magic runs (marked `magic`) check the placer's model of the generator at short L and write the .mag
files and a GDS with the ring and the ports. Every diffusion lies within a tap's latch-up reach (LU.2, LU.3),
for the sizes of design/sizes.toml and for rows made tall by a wide pair or tall fingers."""

import re

import klayout.db as kdb
import numpy as np
import pytest

from tolerant_fold import DesignError, cli, netlist
from tolerant_fold.layout import build, guard_ring, latchup, magic_tcl, netlist_read, route
from tolerant_fold.layout.blocks import DOWN, UP, transistor_block
from tolerant_fold.layout.geometry import Rect
from tolerant_fold.layout.mosfet import GENCELLS, Mos
from tolerant_fold.layout.rules import TAP_REACH_UM
from conftest import ROOT

SIZES = ROOT / "design/sizes.toml"
GENCELL = re.compile(r"^\s*magic::gencell (sky130::\S+) (\S+) w (\S+) l (\S+) nf (\d+)", re.M)


@pytest.fixture(scope="module")
def out_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    netlist.write("fc_ota", SIZES, out / "netlist")
    return out


@pytest.fixture(scope="module")
def layout(out_dir):
    return build.plan("fc_ota", SIZES, out_dir)


def dbu_box(rect):
    return kdb.Box(*(round(value * 1000) for value in (rect.x1, rect.y1, rect.x2, rect.y2)))


def encloses(rects, box):
    """The rectangles form a closed ring around box: the free space holding box doesn't reach the outside."""
    ring = kdb.Region([dbu_box(rect) for rect in rects])
    hull = ring.bbox().enlarged(100, 100)
    centre = dbu_box(box).center()
    for piece in (kdb.Region(hull) - ring).each_merged():
        if piece.inside(centre):
            return piece.bbox() != hull and piece.bbox().contains(dbu_box(box).p1) and piece.bbox().contains(dbu_box(box).p2)
    return False


def test_tcl_draws_every_device_with_magics_generator_at_netlist_size(layout, out_dir):
    calls = GENCELL.findall(magic_tcl.script(layout, ".part", "fc_ota.gds"))
    for device in netlist_read.read_subckt(out_dir / "netlist/fc_ota.spice", "fc_ota").devices:
        mine = [(gencell, float(w), float(l), int(nf)) for gencell, name, w, l, nf in calls
                if re.fullmatch(rf"{device.name}(?:[ab]+|_\w+)?", name)]
        assert mine, f"no magic::gencell for {device.name}"
        assert {gencell for gencell, *_ in mine} == {f"sky130::{device.model}"}
        assert {l for _, _, l, _ in mine} == {device.l_um}
        assert sum(w * nf for _, w, _, nf in mine) == pytest.approx(device.w_um, rel=0.005)


def test_pair_cell_is_a_common_centroid_with_dummies(layout):
    pair = layout.cell("fc_ota_pair")
    names = [use.name for use in pair.devices]
    assert sum(name.startswith("D") for name in names) == 4
    centroids = []
    for device in ("M1", "M2"):
        units = [use for use in pair.devices if use.name.startswith(device + "_")]
        assert len(units) == 4
        centroids.append((sum(use.x_um for use in units) / 4, sum(use.y_um for use in units) / 4))
    assert centroids[0] == pytest.approx(centroids[1], abs=0.01)


def test_guard_ring_segments_close_around_a_box_and_open_without_any_one():
    box = Rect(0.0, 0.0, 10.0, 6.0)
    segments = guard_ring.guard_ring_segments(box)
    assert isinstance(segments, list) and len(segments) >= 4
    assert encloses(segments, box)
    for index in range(len(segments)):
        assert not encloses(segments[:index] + segments[index + 1:], box)


def test_ring_in_top_cell_encloses_the_pair_cell(layout):
    top, pair = layout.cell("fc_ota"), layout.cell("fc_ota_pair")
    use = next(use for use in top.cells if use.cell == "fc_ota_pair")
    taps = [paint.rect for paint in top.paints if paint.layer == "psubdiff"]
    assert encloses(taps, pair.box.moved(use.x_um, use.y_um))


def test_garbled_netlist_stops_naming_it_and_writes_nothing(tmp_path):
    spice = tmp_path / "netlist/fc_ota.spice"
    spice.parent.mkdir()
    spice.write_text(".subckt fc_ota vdd vss\nXM1 a b c vss sky130_fd_pr__nfet_01v8 W=wide L=1 nf=1\n.ends\n")
    with pytest.raises(DesignError, match=re.escape(str(spice))):
        build.build("fc_ota", SIZES, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["netlist"]


def test_missing_netlist_stops_through_the_command(tmp_path, capsys):
    assert cli.main(["--out", str(tmp_path), "layout"]) == 2
    assert str(tmp_path / "netlist/fc_ota.spice") in capsys.readouterr().err


def test_garbled_sizes_stop_naming_them(out_dir, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("[device.M3]", "[device.M3"))
    with pytest.raises(DesignError, match=re.escape(str(sizes))):
        build.plan("fc_ota", sizes, out_dir)


def test_netlist_older_than_sizes_stops(out_dir, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(re.sub(r"(\[device\.M7\]\n(?:.*\n)*?l_um = )\S+", r"\g<1>2.5", SIZES.read_text()))
    with pytest.raises(DesignError, match="run `tolerant-fold netlist`"):
        build.plan("fc_ota", sizes, out_dir)


def with_length(sizes_text, devices, l_um):
    """design/sizes.toml's text with the listed devices at L = l_um."""
    for name in devices:
        sizes_text = re.sub(rf"(\[device\.{name}\]\n(?:.*\n)*?l_um = )\S+", rf"\g<1>{l_um}", sizes_text)
    return sizes_text


def test_short_cascodes_of_the_planted_fault_are_drawn_at_015_um(tmp_path):
    """tests/faults/pmos_cascode_short_l.patch puts M5/M6 at the kit's shortest L; the layout must draw them."""
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(with_length(SIZES.read_text(), ("M5", "M6"), 0.15))
    netlist.write("fc_ota", sizes, tmp_path / "netlist")
    layout = build.plan("fc_ota", sizes, tmp_path)
    calls = GENCELL.findall(magic_tcl.script(layout, ".part", "fc_ota.gds"))
    short = {name: float(l) for gencell, name, w, l, nf in calls if re.fullmatch(r"M[56](?:[ab]+)?", name)}
    assert short and set(short.values()) == {0.15}
    assert {name[:2] for name in short} == {"M5", "M6"}


def with_fingers(sizes_text, devices, w_um, nf):
    """design/sizes.toml's text with the listed devices at total W w_um in nf fingers."""
    for name in devices:
        for key, value in (("w_um", w_um), ("nf", nf), ("wf_um", round(w_um / nf, 2))):
            sizes_text = re.sub(rf"(\[device\.{name}\]\n(?:.*\n)*?{key} = )\S+", rf"\g<1>{value}", sizes_text)
    return sizes_text


def unreached_points(flat, step_um=0.25):
    """Independent of latchup.py: the devices with a diffusion point (a grid of step_um, edges included) that no
    tap contact of the other type reaches straight: within TAP_REACH_UM on both axes, the box between the point
    and the contact's nearest point clear of nwell (P-tap) or inside one nwell (N-tap). Magic's stepwise growth
    reaches at least that far, so an empty list means LU.2 and LU.3 hold."""
    found = []
    for name, kind, rect in flat.diffusion:
        tap = latchup.TAP_OF[kind]
        px, py = np.meshgrid(np.unique(np.r_[np.arange(rect.x1, rect.x2, step_um), rect.x2]),
                             np.unique(np.r_[np.arange(rect.y1, rect.y2, step_um), rect.y2]))
        reached = np.zeros(px.shape, bool)
        for contact in flat.contacts[tap]:
            cx, cy = np.clip(px, contact.x1, contact.x2), np.clip(py, contact.y1, contact.y2)
            ok = np.maximum(abs(px - cx), abs(py - cy)) <= TAP_REACH_UM
            x1, x2, y1, y2 = np.minimum(px, cx), np.maximum(px, cx), np.minimum(py, cy), np.maximum(py, cy)
            if tap == "p":
                for well in flat.nwell:
                    ok &= ~((x2 > well.x1) & (x1 < well.x2) & (y2 > well.y1) & (y1 < well.y2))
            else:
                ok &= np.any([(x1 >= well.x1) & (x2 <= well.x2) & (y1 >= well.y1) & (y2 <= well.y2)
                              for well in flat.nwell], axis=0)
            reached |= ok
        if not reached.all():
            found.append(name)
    return found


# Sizes that make rows tall: a wide pair (its row is the ring's height), tall NMOS and PMOS cascode fingers
LATCHUP_CASES = {
    "sizes": lambda text: text,
    "every L 0.15 um": lambda text: with_length(text, re.findall(r"^\[device\.(\w+)\]$", text, re.M), 0.15),
    "pair fingers 12 um": lambda text: with_fingers(text, ("M1", "M2"), 96, 8),
    "NMOS cascode fingers 15 um": lambda text: with_fingers(text, ("M7", "M8"), 75, 5),
    "PMOS cascode fingers 15 um": lambda text: with_fingers(text, ("M5", "M6"), 150, 10),
}


def plan_of(sizes_text, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(sizes_text)
    netlist.write("fc_ota", sizes, tmp_path / "netlist")
    return build.plan("fc_ota", sizes, tmp_path)


@pytest.mark.parametrize("case", LATCHUP_CASES)
def test_every_diffusion_lies_within_a_taps_latchup_reach(case, tmp_path):
    """LU.2 and LU.3: every N-diffusion within 15 um of a P-tap, every P-diffusion within 15 um of an N-tap,
    as latchup.py counts it (Magic's steps) and as the straight-box sampling here counts it."""
    flat = latchup.flatten(plan_of(LATCHUP_CASES[case](SIZES.read_text()), tmp_path))
    assert {kind for _, kind, _ in flat.diffusion} == {"nfet", "pfet"} and flat.contacts["p"] and flat.contacts["n"]
    assert latchup.out_of_reach(flat) == []
    assert unreached_points(flat) == []


@pytest.mark.parametrize("case, device, rule", [("NMOS cascode fingers 15 um", "M7", "LU.2"),
                                                 ("PMOS cascode fingers 15 um", "M5", "LU.3")])
def test_rows_too_tall_for_one_strip_get_a_second(case, device, rule, tmp_path, monkeypatch):
    """Fingers of 15 um lie deeper in their row than one strip reaches: the row gets a strip on each edge, and
    with only its first strip the plan stops naming the rule."""
    sizes_text = LATCHUP_CASES[case](SIZES.read_text())
    top = plan_of(sizes_text, tmp_path).cell("fc_ota")
    diffusion = next(use for use in top.devices if use.name == device).placed_diffusion()
    tap = {"LU.2": "psubdiff", "LU.3": "nsubdiff"}[rule]
    strips = [paint.rect for paint in top.paints if paint.layer == tap and paint.rect.x1 < diffusion.x1 < paint.rect.x2]
    assert any(strip.y2 < diffusion.y1 for strip in strips) and any(strip.y1 > diffusion.y2 for strip in strips)
    first_only = route.strip_edges
    monkeypatch.setattr(route, "strip_edges", lambda row: first_only(row)[:1])
    with pytest.raises(DesignError, match=rf"latch-up: {re.escape(rule)}: "):
        plan_of(sizes_text, tmp_path)


def test_placement_without_the_reach_rule_stops_naming_lu2(out_dir, monkeypatch):
    """The cascodes centred beside the tall pair cell, as before the rule, leave M8's far corner out of the strip's
    reach; Magic flagged LU.2 there. The plan stops and names it."""
    monkeypatch.setattr(route, "BLOCK_REACH_UM", 1000.0)
    with pytest.raises(DesignError, match=r"latch-up: .*LU\.2: M8's N-diffusion"):
        build.plan("fc_ota", SIZES, out_dir)


def test_tap_reach_counts_as_magic_does():
    """Reach 14.915 um from a contact's edge; a P-tap's stops at an nwell, an N-tap's stays in its nwell."""
    contact = [Rect(0.0, 0.0, 0.17, 0.17)]
    near, far = Rect(0.17, 14.9, 1.0, 15.0), Rect(0.17, 15.2, 1.0, 15.5)
    flat = lambda diffusion, wells, tap: latchup.Flat(diffusion, {"p": contact if tap == "p" else [],  # noqa: E731
                                                                   "n": contact if tap == "n" else []}, wells)
    assert latchup.out_of_reach(flat([("A", "nfet", near)], [], "p")) == []
    assert [name for _, name, _, _ in latchup.out_of_reach(flat([("B", "nfet", far)], [], "p"))] == ["B"]
    wall = Rect(-20.0, 5.0, 20.0, 7.0)
    assert [rule for rule, *_ in latchup.out_of_reach(flat([("C", "nfet", near)], [wall], "p"))] == ["LU.2"]
    well = Rect(-1.0, -1.0, 2.0, 16.0)
    assert latchup.out_of_reach(flat([("D", "pfet", near)], [well], "n")) == []
    split = [Rect(-1.0, -1.0, 2.0, 6.0), Rect(-1.0, 7.0, 2.0, 16.0)]
    assert [rule for rule, *_ in latchup.out_of_reach(flat([("E", "pfet", near)], split, "n"))] == ["LU.3"]


@pytest.mark.parametrize("l_um", [0.14, 0.155])
def test_length_under_the_kit_minimum_or_off_grid_stops(l_um):
    with pytest.raises(DesignError, match=rf"L={l_um} um is below the kit's 0.15 um|L {l_um} um is off the 10 nm grid"):
        transistor_block("MX", "nfet", 2.0, l_um, 2, {"d": "a", "g": "b", "s": "c"}, {"d": UP, "g": UP, "s": DOWN})


def test_interleaved_gate_contacts_get_a_strap_on_each_side_joined_by_a_rail():
    """nf > 1 under L = 0.26 um: the generator alternates poly contacts below and above; both rows are strapped."""
    block = transistor_block("MX", "pfet", 5.51, 0.15, 4, {"d": "a", "g": "b", "s": "c"}, {"d": DOWN, "g": UP, "s": DOWN})
    device = block.devices[0]
    assert device.params["l"] == "0.150" and (device.params["topc"], device.params["botc"]) == (1, 1)
    mos = Mos("pfet", 5.51, 0.15, 4, True)
    assert mos.pitch_um == 0.48 and [mos.gate_side(index) for index in range(4)] == [-1, 1, -1, 1]
    met1 = kdb.Region([dbu_box(paint.rect) for paint in block.paints if paint.layer == "metal1"]).merged()
    pads = kdb.Region([dbu_box(mos.gate_pad(index)) for index in range(4)])
    gate = met1.interacting(pads)
    assert gate.count() == 1 and (pads - gate).is_empty()


# Short-L devices whose generated met1, diffusion contacts and poly contacts must sit where Mos says
MODEL_CASES = [Mos(kind, wf_um, l_um, nf, up) for kind, wf_um, l_um, nf, up in (
    ("nfet", 0.45, 0.15, 1, True), ("pfet", 1.0, 0.15, 1, False), ("nfet", 1.0, 0.15, 2, True),
    ("pfet", 5.51, 0.15, 4, False), ("nfet", 1.41, 0.17, 3, True), ("pfet", 1.0, 0.2, 2, False),
    ("nfet", 1.0, 0.25, 3, False), ("pfet", 1.0, 0.26, 2, True), ("nfet", 0.42, 0.3, 2, True),
    ("pfet", 2.0, 0.33, 3, True), ("nfet", 4.2, 0.5, 2, False))]


def mag_region(path, layers):
    """The merged rectangles of the named Magic layers in a .mag file, in nm."""
    text = path.read_text()
    scale = 5 if "magscale 1 2" in text else 10
    region, layer = kdb.Region(), None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> ")
        elif line.startswith("rect ") and layer in layers:
            region.insert(kdb.Box(*(int(value) * scale for value in line.split()[1:5])))
    return region.merged()


def centres(region):
    return sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each())


@pytest.mark.magic
def test_model_of_the_generator_matches_magic_at_short_length(tmp_path):
    lines = ["crashbackups stop", "drc off", "units microns", "snap internal"]
    for index, mos in enumerate(MODEL_CASES):
        params = " ".join(f"{key} {value}" for key, value in mos.gencell_params().items())
        lines += [f"cellname create case{index}", f"load case{index}", "box values 0 0 0 0",
                  f"magic::gencell {GENCELLS[mos.kind]} d{index} {params}",
                  f'puts "CASE {index} [instance list celldef d{index}]"']
    (tmp_path / "cases.tcl").write_text("\n".join(lines + ["writeall force", "quit -noprompt", ""]))
    _, output = build.run_magic(tmp_path, tmp_path / "cases.tcl", None, tmp_path / "cases.log")
    cells = dict(re.findall(r"^CASE (\d+) (\S+)$", output, re.M))
    assert len(cells) == len(MODEL_CASES), output[-2000:]
    for index, mos in enumerate(MODEL_CASES):
        mag = tmp_path / f"{cells[str(index)]}.mag"
        met1 = mag_region(mag, {"metal1", "viali"})
        drawn = kdb.Region([dbu_box(mos.strip(k)) for k in range(mos.nf + 1)] + [dbu_box(mos.gate_pad(k)) for k in range(mos.nf)])
        assert (met1 ^ drawn.merged()).is_empty(), f"{mos}: met1"
        nm = lambda x_um, y_um: (round(x_um * 1000), round(y_um * 1000))  # noqa: E731
        assert centres(mag_region(mag, {"ndiffc", "pdiffc"})) == sorted(nm(mos.contact_x_um(k), mos.diff_y_um)
                                                                        for k in range(mos.nf + 1)), f"{mos}: contacts"
        assert centres(mag_region(mag, {"polycont"})) == sorted(nm(mos.gate_x_um(k), mos.gate_y_um(mos.gate_side(k)))
                                                                for k in range(mos.nf)), f"{mos}: poly contacts"
        diffusion = mag_region(mag, {"ndiff", "ndiffc", "nmos", "pdiff", "pdiffc", "pmos"})
        assert (diffusion ^ kdb.Region(dbu_box(mos.diffusion()))).is_empty(), f"{mos}: diffusion"
        everything = mag_region(mag, {"metal1", "viali", "locali", "poly", "ndiff", "pdiff", "nwell"}).bbox()
        assert dbu_box(mos.bbox()).contains(everything.p1) and dbu_box(mos.bbox()).contains(everything.p2), f"{mos}: bbox"


@pytest.mark.parametrize("outcome", ["magic fails", "no gds"])
def test_magic_trouble_stops_naming_the_file_and_leaves_no_half_output(out_dir, tmp_path, monkeypatch, outcome):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/fc_ota.spice").write_text((out_dir / "netlist/fc_ota.spice").read_text())

    def fake_magic(mag_dir, tcl_path, kit_name, log_path):
        if outcome == "no gds":
            (mag_dir / ".fc_ota.part/fc_ota.mag").write_text("magic\n")
            return 0, magic_tcl.DONE_MARK
        return 1, f"{magic_tcl.ERROR_MARK}: boom"

    monkeypatch.setattr(build, "run_magic", fake_magic)
    wanted = tmp_path / "mag/fc_ota.tcl" if outcome == "magic fails" else tmp_path / "gds/fc_ota.gds"
    with pytest.raises(DesignError, match=re.escape(str(wanted))):
        build.build("fc_ota", SIZES, tmp_path)
    assert sorted(path.name for path in (tmp_path / "mag").iterdir()) == ["fc_ota.tcl"]
    assert not (tmp_path / "gds").exists()


@pytest.mark.magic
def test_full_magic_run_writes_mag_and_gds_with_ring_and_ports(out_dir, layout):
    gds = build.build("fc_ota", SIZES, out_dir)
    assert gds == out_dir / "gds/fc_ota.gds"
    mag_dir = out_dir / "mag"
    assert (mag_dir / "fc_ota.mag").is_file() and (mag_dir / "fc_ota_pair.mag").is_file()
    assert not list(mag_dir.glob(".*part*"))
    ports = re.findall(r"^rlabel \S+ .* (\S+)\nport (\d+)", (mag_dir / "fc_ota.mag").read_text(), re.M)
    subckt = netlist_read.read_subckt(out_dir / "netlist/fc_ota.spice", "fc_ota")
    assert [name for name, _ in sorted(ports, key=lambda pair: int(pair[1]))] == list(subckt.ports)

    drawn = kdb.Layout()
    drawn.read(str(gds))
    top, pair = drawn.cell("fc_ota"), drawn.cell("fc_ota_pair")
    assert pair is not None and [inst.cell.name for inst in top.each_inst()].count("fc_ota_pair") == 1
    placed = next(inst for inst in top.each_inst() if inst.cell.name == "fc_ota_pair").bbox()
    taps = [shape.bbox() for shape in top.shapes(drawn.layer(65, 44)).each()]
    as_um = [Rect(*(value / 1000 for value in (box.left, box.bottom, box.right, box.top))) for box in taps]
    assert encloses(as_um, Rect(placed.left / 1000, placed.bottom / 1000, placed.right / 1000, placed.top / 1000))
    texts = {shape.text.string for layer in drawn.layer_indexes() for shape in top.shapes(layer).each() if shape.is_text()}
    assert set(subckt.ports) <= texts
