"""Vth mismatch of the kit's 1.8 V nfet and pfet from fixed-seed runs of its mismatch section."""

import re
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from .. import DesignError, kit, ngspice
from ..files import read_text, read_toml, write_atomic
from ..netlist import device_line
from . import DEVICES, environment
from .table import toml_text

SECTION = "tt_mm"
TEMP_C = 27
SEED = 1
PAIRS = 50
SIZES_UM = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0))   # (W, L): W L = 1, 4, 16 um2
CURRENT_A_PER_SQUARE = 1e-6


def render(device, kit_name=None, seed=SEED, pairs=PAIRS, sizes_um=SIZES_UM):
    if device not in DEVICES:
        raise DesignError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    devices = []
    for k, (w_um, l_um) in enumerate(sizes_um):
        for pair in range(pairs):
            for side in "ab":
                name = f"{k}_{pair}_{side}"
                current = CURRENT_A_PER_SQUARE * w_um / l_um
                nodes = f"g{name} g{name} 0 0"
                devices.append({"name": name, "current_a": f"{current:.6g}",
                                "current_nodes": f"0 g{name}" if device == "nfet" else f"g{name} 0",
                                "line": device_line(name, nodes, {"kind": device, "w_um": w_um, "l_um": l_um, "nf": 1})})
    return environment().get_template("mismatch.sp.j2").render(
        model=DEVICES[device], section=SECTION, temp_c=TEMP_C, seed=seed, pairs=pairs, sizes=sizes_um,
        current_a_per_square=CURRENT_A_PER_SQUARE, library=kit.model_library(kit_name), devices=devices)


def kit_coefficient_mv_um(device, kit_name=None):
    """The kit's own sw_mm_vth0 of the device (V um, for one device's Vth) in mV um."""
    path = kit.kit_dir(kit_name) / "libs.tech/combined/continuous/models_global.spice"
    text = read_text(path, "the kit's global model parameters are missing")
    match = re.search(rf"sw_mm_vth0_{DEVICES[device]}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise DesignError(f"{path}: no sw_mm_vth0_{DEVICES[device]}")
    return float(match[1]) * 1e3


def fit_avt_mv_um(sizes_um, sigma_mv, pairs):
    """(Avt, low95, high95) in mV um of sigma = Avt / sqrt(W L) from the pooled variances of the sizes.

    With the same count of pairs at each size, the maximum-likelihood Avt of a line through the origin is the
    root of the pooled variance of dVth sqrt(W L); its interval is chi-square on the pooled degrees of freedom."""
    dof = len(sizes_um) * (pairs - 1)
    pooled = sum((pairs - 1) * s * s * w * l for s, (w, l) in zip(sigma_mv, sizes_um)) / dof
    avt = float(np.sqrt(pooled))
    return avt, avt * float(np.sqrt(dof / chi2.ppf(0.975, dof))), avt * float(np.sqrt(dof / chi2.ppf(0.025, dof)))


def analyse(device, printed, folder, pairs=PAIRS, sizes_um=SIZES_UM, kit_name=None):
    if printed.get("mismatch_done") != [1.0]:
        raise DesignError(f"{folder}: the mismatch deck did not reach its end")
    sigma, low, high, mean = [], [], [], []
    for k in range(len(sizes_um)):
        try:
            dv_mv = np.array([(printed[f"vgs_{k}_{p}_a"][0] - printed[f"vgs_{k}_{p}_b"][0]) * 1e3 for p in range(pairs)])
        except KeyError as error:
            raise DesignError(f"{folder}: ngspice printed no {error.args[0]}") from None
        s = float(np.std(dv_mv, ddof=1))
        if not s > 0:
            raise DesignError(f"{folder}: no spread in dVth at size {sizes_um[k]}: is the mismatch section switched on?")
        sigma.append(s)
        low.append(s * float(np.sqrt((pairs - 1) / chi2.ppf(0.975, pairs - 1))))
        high.append(s * float(np.sqrt((pairs - 1) / chi2.ppf(0.025, pairs - 1))))
        mean.append(float(np.mean(dv_mv)))
    avt, avt_low, avt_high = fit_avt_mv_um(sizes_um, sigma, pairs)
    kit_mv_um = kit_coefficient_mv_um(device, kit_name)

    def r4(values):
        return [round(float(v), 4) for v in values]

    return {"model": DEVICES[device], "avt_mv_um": round(avt, 4), "avt_low95_mv_um": round(avt_low, 4),
            "avt_high95_mv_um": round(avt_high, 4),
            "kit_sqrt2_sw_mm_vth0_mv_um": round(float(np.sqrt(2) * kit_mv_um), 4),
            "w_um": [float(w) for w, _ in sizes_um], "l_um": [float(l) for _, l in sizes_um],
            "inv_sqrt_wl_per_um": [round(float(1 / np.sqrt(w * l)), 6) for w, l in sizes_um],
            "sigma_dvth_mv": r4(sigma), "sigma_low95_mv": r4(low), "sigma_high95_mv": r4(high),
            "mean_dvth_mv": r4(mean), "avt_each_size_mv_um": r4(s * np.sqrt(w * l) for s, (w, l) in zip(sigma, sizes_um))}


def run_device(device, out_dir, kit_name=None, pairs=PAIRS, run=ngspice.run):
    """One ngspice run in out_dir/runs/mismatch_DEVICE; returns the device's figures."""
    folder = Path(out_dir) / "runs" / f"mismatch_{device}"
    text = run(render(device, kit_name, pairs=pairs), folder, "mismatch")
    return analyse(device, ngspice.values(text), folder, pairs=pairs, kit_name=kit_name)


def settings(kit_name=None):
    return {"kit": kit.kit_dir(kit_name).name, "section": SECTION, "temp_c": TEMP_C, "seed": SEED,
            "pairs_per_size": PAIRS, "current_a_per_square": CURRENT_A_PER_SQUARE}


def storable(value):
    if isinstance(value, list):
        return all(storable(v) for v in value)
    return isinstance(value, (bool, int, str)) or isinstance(value, float) and np.isfinite(value)


def whole(entry, device):
    if not isinstance(entry, dict) or not isinstance(entry.get("run"), dict):
        return False
    values = [v for k, v in entry.items() if k != "run"] + list(entry["run"].values())
    avt = entry.get("avt_mv_um")
    return entry.get("model") == DEVICES[device] and type(avt) in (int, float) and avt > 0 and storable(values)


def kept_entries(path, devices, kit_name=None):
    """The entries of an existing mismatch file for the devices this run leaves out, to be written back as found.

    Read before any run, so that a file that cannot take the merge stops the run naming it."""
    path = Path(path)
    others = [device for device in DEVICES if device not in devices]
    if not others or not path.exists():
        return {}
    found = read_toml(path)
    run_all = f"a run of {' and '.join(devices)} alone cannot merge into it (run tables for every device)"
    for key, value in settings(kit_name).items():
        if found.get(key) != value:
            was = repr(found[key]) if key in found else "missing"
            raise DesignError(f"{path}: {key} is {was}, this run's is {value!r}; {run_all}")
    kept = {}
    for device in others:
        entry = found.get(device)
        if entry is None:
            continue
        if not whole(entry, device):
            raise DesignError(f"{path}: [{device}] is garbled: its model, avt_mv_um or [{device}.run] is missing "
                              f"or wrong; {run_all}")
        kept[device] = entry
    return kept


def write(path, results, stamp, kept=None, kit_name=None):
    """build/gmid/mismatch.toml, atomically: this run's devices under its stamp and the kept entries as found."""
    entries = {**(kept or {}), **{device: {**figures, "run": stamp} for device, figures in results.items()}}
    text = {"what": "sigma(dVth) of diode-connected pairs on equal currents; Avt fitted through the origin",
            **settings(kit_name)}
    for device in DEVICES:
        if device in entries:
            figures = dict(entries[device])
            run = figures.pop("run")
            text[device], text[f"{device}.run"] = figures, run
    write_atomic(path, "# Vth mismatch of the kit's 1.8 V devices; written by `tolerant-fold tables` "
                       "(tolerant_fold/gmid/mismatch.py). Do not edit.\n"
                       "# A run of some devices keeps the other entries; [DEVICE.run] names the run that made each.\n"
                       + toml_text(text))
    return path
