"""Writes tests/cases/proof/sizes.toml: design/sizes.toml with predict tables from one simulation, some changed.

Run from the project's root: python3 tests/cases/proof/make_sizes.py [OUT]  (run folders in OUT, default
build/proof_fixture). Each device's ID, gm, gds and |VGS|, |VDS|, |VSB| at tt, ss and ff (ota_ac's bias,
27 C, VDD 1.8 V, cload 1 pF) become its [device.NAME.predict.CORNER], then the figures in PLANTED are moved
so that the simulation is off them by the given error, and MB6 gets a predict_note instead of predictions.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from tolerant_fold import ROOT, benches, netlist, ngspice, proof  # noqa: E402
from tolerant_fold.sizes import read_sizes  # noqa: E402

SOURCE = ROOT / "design/sizes.toml"
TARGET = Path(__file__).resolve().parent / "sizes.toml"
INFO = {"vgs": "vgs_v", "vds": "vds_v", "vbs": "vsb_v"}
# (device, corner, quantity): error the simulation must show against the written prediction
PLANTED = {("M3", "ff", "gds"): +0.182, ("M9", "ss", "gm"): -0.20,      # off: flagged
           ("M1", "tt", "id"): +0.14, ("M5", "tt", "gm"): -0.14}        # within 15 %: pass
NO_PREDICTION = {"MB6": "planted by make_sizes.py: a device that the sizing could not predict"}


def info_control(kinds):
    lines = ["op"]
    for device, kind in kinds.items():
        for quantity in INFO:
            instance = f"@m.xdut.x{device.lower()}.m{netlist.MODELS[kind]}"
            lines.append(f"let {benches.vector(quantity, device)} = {instance}[{quantity}]")
            lines.append(f"print {benches.vector(quantity, device)}")
    return "\n".join(lines) + "\n"


def main(out):
    sizes = read_sizes(SOURCE)
    kinds = {name: device["kind"] for name, device in sizes["device"].items()}
    cell, deck = proof.build_deck(SOURCE, out, kinds)
    deck.write_text(deck.read_text().replace(".endc\n", info_control(kinds).replace("op\n", "", 1) + ".endc\n"))
    tables = {}
    for corner in proof.CORNERS:
        values = ngspice.simulate(deck, [cell], corner, proof.TEMP_C, proof.PARAMS, Path(out) / corner)
        point = proof.simulated_point(values, kinds, corner)
        for device in kinds:
            found = {key: point[device][quantity] for quantity, key in proof.QUANTITIES.items()}
            for (name, at, quantity), error in PLANTED.items():
                if (name, at) == (device, corner):
                    found[proof.QUANTITIES[quantity]] /= 1 + error
            found.update({key: abs(values[benches.vector(quantity, device)][-1]) for quantity, key in INFO.items()})
            tables.setdefault(device, []).append((corner, found))
    source = re.sub(r"^\[device\.\w+\.predict\.\w+\]\n(?:[^\[\n].*\n)*", "", SOURCE.read_text(), flags=re.M)
    source = re.sub(r"^predict_note = .*\n", "", source, flags=re.M)  # the sizing's own predictions go
    text = source.replace(
        source.split("\n", 1)[0],
        "# Fixture of tests/test_proof.py: design/sizes.toml with predict tables, made by "
        "tests/cases/proof/make_sizes.py (see README.md).")
    for device, corners in tables.items():
        if device in NO_PREDICTION:
            block = f'predict_note = "{NO_PREDICTION[device]}"\n'
        else:
            block = "".join(f"\n[device.{device}.predict.{corner}]\n" + "".join(
                f"{key} = {value:.6g}\n" for key, value in found.items()) for corner, found in corners)
        text = re.sub(rf"(\[device\.{device}\]\n(?:[^\[\n].*\n)*)", lambda m: m[1] + block, text, count=1)
    TARGET.write_text(text)
    print(f"{TARGET} written")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/proof_fixture"))
