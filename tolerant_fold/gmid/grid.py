"""The sweep grid of a gm/ID table: reference width, lengths, and the gate, drain and bulk biases (magnitudes)."""

from dataclasses import dataclass

import numpy as np

from .. import DesignError
from ..files import read_toml

LEAST_POINTS = 4  # the lookups' pchip interpolation needs 4 points on every axis


@dataclass(frozen=True)
class Grid:
    w_um: float            # reference width, nf = 1: inside one W bin of the kit at every L
    nf: int
    l_um: tuple            # lengths, one device each in the deck
    vgs_step_v: float      # |VGS| from 0 to vgs_max_v in this step (one ngspice dc sweep)
    vgs_max_v: float
    vds_v: tuple           # |VDS| values, one dc sweep each
    vsb_v: tuple           # |VSB| values

    @property
    def vgs_v(self):
        count = round(self.vgs_max_v / self.vgs_step_v)
        return tuple(float(v) for v in np.round(np.arange(count + 1) * self.vgs_step_v, 9))

    @property
    def shape(self):
        return len(self.l_um), len(self.vgs_v), len(self.vds_v), len(self.vsb_v)

    @property
    def rows(self):
        return int(np.prod(self.shape))

    def as_dict(self):
        return {"w_um": self.w_um, "nf": self.nf, "l_um": list(self.l_um), "vgs_step_v": self.vgs_step_v,
                "vgs_max_v": self.vgs_max_v, "vds_v": list(self.vds_v), "vsb_v": list(self.vsb_v)}


# 22 lengths holding every L bin edge of the kit from 0.15 to 4 um (0.18, 0.25, 0.5, 1, 2): the models are
# continuous across an edge but not smooth (the nfet's ID against L kinks there), so the lookups interpolate
# in L within one bin only, and each bin carries 3 to 7 lengths. W = 6 um sits mid-bin in the kit's 5 to 7 um
# W bins (5 um is an edge) and near the design's finger widths (6 to 8.4 um in design/sizes.toml). VDS is dense
# from 0.15 to 0.3 V, the saturation knee, where the sources and level shifts of the cascode biases work: on a
# 0.15 V step there M3's gds came out 17 to 19 % off its ngspice figure. VSB reaches 1.3 V for the switches: an
# nfet passing the top of the input range (1.3 V) with its bulk at vss.
DEFAULT = Grid(w_um=6.0, nf=1,
               l_um=(0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.21, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.8, 1.0,
                     1.25, 1.5, 2.0, 3.0, 4.0),
               vgs_step_v=0.025, vgs_max_v=1.8,
               vds_v=(0.05, 0.15, 0.2, 0.25, 0.3, 0.5, 0.75, 1.05, 1.4, 1.8),
               vsb_v=(0.0, 0.3, 0.6, 0.9, 1.3))


def check(grid, where="grid"):
    """Stop on an axis that is too short, unsorted or outside 0 to 1.8 V."""
    axes = {"l_um": grid.l_um, "vgs_v": grid.vgs_v, "vds_v": grid.vds_v, "vsb_v": grid.vsb_v}
    for name, values in axes.items():
        if len(values) < LEAST_POINTS:
            raise DesignError(f"{where}: {name} has {len(values)} values; the lookups need {LEAST_POINTS} or more")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise DesignError(f"{where}: {name} is not strictly rising")
    for name in ("vgs_v", "vds_v", "vsb_v"):
        if min(axes[name]) < 0 or max(axes[name]) > 1.8 + 1e-9:
            raise DesignError(f"{where}: {name} must lie within 0 to 1.8 V (magnitudes)")
    if not grid.w_um > 0 or grid.nf != 1 or min(grid.l_um) <= 0:
        raise DesignError(f"{where}: w_um and l_um must be above 0 and nf must be 1")
    if abs(round(grid.vgs_max_v / grid.vgs_step_v) * grid.vgs_step_v - grid.vgs_max_v) > 1e-9:
        raise DesignError(f"{where}: vgs_max_v is not a whole number of vgs_step_v")
    return grid


def from_dict(table, where):
    try:
        return check(Grid(w_um=float(table["w_um"]), nf=int(table.get("nf", 1)),
                          l_um=tuple(float(v) for v in table["l_um"]),
                          vgs_step_v=float(table["vgs_step_v"]), vgs_max_v=float(table["vgs_max_v"]),
                          vds_v=tuple(float(v) for v in table["vds_v"]),
                          vsb_v=tuple(float(v) for v in table["vsb_v"])), where)
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{where}: grid is missing or garbled ({error!r})") from None


def read(path):
    """A grid from a TOML file with a [grid] table (w_um, nf, l_um, vgs_step_v, vgs_max_v, vds_v, vsb_v)."""
    table = read_toml(path)
    if not isinstance(table.get("grid"), dict):
        raise DesignError(f"{path}: no [grid] table")
    return from_dict(table["grid"], f"{path}: [grid]")
