import tomllib

from tolerant_fold import benches, netlist
from conftest import ROOT

SIZES = ROOT / "design/sizes.toml"
KIT = set(netlist.MODELS.values()) | set(netlist.CAPS.values()) | set(netlist.RESISTORS.values())
CELLS = {"boot_switch", "sc_cmfb", "fc_ota"}


def config():
    return tomllib.loads((ROOT / "signoff/sample_hold.toml").read_text())


def subckt_ports(text, cell):
    lines = text.replace("\n+", " ").split("\n")
    return next(line.split()[2:] for line in lines if line.startswith(f".subckt {cell} "))


def test_configuration_ports_follow_the_netlists():
    for cell in config()["cell"]:
        text = netlist.render(cell["name"], SIZES)
        assert subckt_ports(text, cell["name"]) == cell["ports"].split()


def test_cell_holds_kit_devices_and_own_cells_only():
    text = netlist.render("sample_hold", SIZES).replace("\n+", " ")
    body = text[text.index(".subckt sample_hold"):text.index(".ends sample_hold")].split("\n")[1:]
    elements = [line.split() for line in body if line.strip() and not line.startswith("*")]
    assert elements and all(words[0].upper().startswith("X") for words in elements)
    used = {next(word for word in words[1:] if not word.startswith(("w=", "l=")) and (word in KIT or word in CELLS))
            for words in elements}
    assert used <= KIT | CELLS and CELLS <= used


def test_benches_of_the_configuration_are_rendered():
    names = benches.names()
    for bench in config()["bench"]:
        assert bench["deck"] == f"build/benches/{bench['name']}.sp" and bench["name"] in names
