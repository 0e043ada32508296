"""design/sizes.toml read and checked, with each table named for the templates that read it."""

from . import DesignError
from .files import number, read_toml


def read_sizes(path):
    """design/sizes.toml as {'ota': {...}, 'device': {name: {...}}}; a missing or garbled file stops naming it."""
    table = read_toml(path)
    for key in ("ibias_a", "itail_a", "i1_a", "beta", "cs_f", "cp_f", "vcmi_v"):
        number(table, f"ota.{key}", path)
    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise DesignError(f"{path}: no [device.*] tables")
    for name, device in devices.items():
        for key in ("w_um", "l_um", "wf_um"):
            number(table, f"device.{name}.{key}", path)
        if device.get("kind") not in ("nfet", "pfet"):
            raise DesignError(f"{path}: device.{name}.kind must be nfet or pfet")
        if not isinstance(device.get("nf"), int) or device["nf"] < 1:
            raise DesignError(f"{path}: device.{name}.nf must be a whole number, 1 or more")
        if abs(device["wf_um"] * device["nf"] - device["w_um"]) > 1e-3:
            raise DesignError(f"{path}: device.{name}: w_um is not nf x wf_um")
    for name, cap in table.get("cap", {}).items():
        if cap.get("kind") != "mim":
            raise DesignError(f"{path}: cap.{name}.kind must be mim")
        units = cap.get("units", 1)
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise DesignError(f"{path}: cap.{name}.units must be a whole number, 1 or more")
        if cap.get("mult", 1) != 1:
            raise DesignError(f"{path}: cap.{name}.mult: cap_mim_m3_1 ignores mult; draw each unit as an instance")
        for key in ("w_um", "l_um"):
            number(table, f"cap.{name}.{key}", path)
    for name, res in table.get("res", {}).items():
        if res.get("kind") != "xhigh_po_0p35":
            raise DesignError(f"{path}: res.{name}.kind must be xhigh_po_0p35")
        number(table, f"res.{name}.l_um", path)
    return table


# TABLES BY NAME

class Table(dict):
    """A table of sizes.toml that knows its dotted name ('' for the file itself)."""

    def __init__(self, items, where=""):
        super().__init__(items)
        self.where = where


def named(table, where=""):
    """table, and every table in it, as a Table under its dotted name."""
    return Table({key: named(value, f"{where}.{key}" if where else key) if isinstance(value, dict) else value
                  for key, value in table.items()}, where)


def missing(table, key):
    """A key that table lacks, as the file would show it: [cap.CM_C1] where table holds only tables (so the
    missing one is a table too), and 'load_f in [switch.output_short]' otherwise."""
    where = f"{table.where}.{key}" if table.where else str(key)
    if all(isinstance(value, dict) for value in table.values()):
        return f"[{where}]"
    return f"{key} in [{table.where}]"
