"""Lookups into gm/ID tables: any stored quantity at (L, VGS, VDS, VSB), and VGS or ID/W for a given gm/ID.

Interpolation is pchip (shape-preserving, no overshoot) over VGS, VDS and VSB at each stored length, then pchip
over log L among the stored lengths of the kit's L bin that holds the request only: the kit's models are
continuous across a bin edge but not smooth (the nfet's ID against L kinks at 0.18 and 0.25 um), so no
interpolation reaches across an edge. Every positive quantity (all but Vth) is interpolated as its logarithm,
so that ID/W, gm/ID, gm/gds and fT, which change by decades, go as power laws. A request outside the sweep or
the kit's model bins stops; nothing is extrapolated.
"""

import functools
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import DesignError
from . import bins, table as table_mod, table_name

LINEAR = ("vth_v",)        # may be near 0 or change sign in principle: interpolated as is
TOLERANCE = 1e-9


def pchip_at(x, y, at):
    """scipy's PchipInterpolator(x, y, axis=0)(at) for one scalar `at`, over every trailing axis of y at once.

    The same derivatives (weighted harmonic mean inside, the three-point formula at the ends) and the same cubic
    Hermite piece, worked out for the one interval that holds `at`; scipy builds an interpolator object a call,
    which made the lookups slow."""
    n = len(x)
    k = min(max(int(np.searchsorted(x, at, side="right")) - 1, 0), n - 2)
    h = [None if j < 0 or j > n - 2 else float(x[j + 1] - x[j]) for j in range(k - 1, k + 3)]
    m = [None if h[i] is None else (y[k + i] - y[k + i - 1]) / h[i] for i in range(4)]  # segments k-1 .. k+2

    def slope_at(j, i):  # derivative at node j; m[i] is the segment from node j to j + 1
        if n == 2:
            return m[1]
        if j == 0:
            return _pchip_end(h[i], h[i + 1], m[i], m[i + 1])
        if j == n - 1:
            return _pchip_end(h[i - 1], h[i - 2], m[i - 1], m[i - 2])
        before, after, h_before, h_after = m[i - 1], m[i], h[i - 1], h[i]
        w1, w2 = 2 * h_after + h_before, h_after + 2 * h_before
        flat = (np.sign(before) != np.sign(after)) | (before == 0) | (after == 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(flat, 0.0, (w1 + w2) / (w1 / before + w2 / after))

    d0, d1 = slope_at(k, 1), slope_at(k + 1, 2)
    width, t = h[1], at - x[k]
    c3 = (d0 + d1 - 2 * m[1]) / width ** 2
    c2 = (3 * m[1] - 2 * d0 - d1) / width
    return ((c3 * t + c2) * t + d0) * t + y[k]


def _pchip_end(h0, h1, m0, m1):
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    d = np.where(np.sign(d) != np.sign(m0), 0.0, d)
    return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0)), 3 * m0, d)


class Lookup:
    """One table, interpolated."""

    def __init__(self, table, kit_name=None):
        self.table = table if isinstance(table, table_mod.Table) else table_mod.read(table)
        self.kit_name = kit_name
        grid = self.table.grid
        self.l_um = np.array(grid.l_um)
        self._bias_axes = (np.array(grid.vgs_v), np.array(grid.vds_v), np.array(grid.vsb_v))
        bins.check_edges_held(self.device, grid.l_um, grid.w_um / grid.nf, str(self.table.path), kit_name)
        edges = [e for e in bins.l_edges(self.device, grid.w_um / grid.nf, kit_name) if grid.l_um[0] < e < grid.l_um[-1]]
        self._edges = np.array([grid.l_um[0], *edges, grid.l_um[-1]])

    @property
    def device(self):
        return self.table.device

    def __repr__(self):
        return f"Lookup({self.table.path})"

    @functools.cache
    def _stack(self, name):
        """A quantity's stored values (logarithms where positive), axes (VSB, VDS, VGS, L), for pchip_at."""
        values = self.table.data[name]
        values = values if name in LINEAR else np.log(values)
        return np.ascontiguousarray(np.transpose(values, (3, 2, 1, 0)))

    @functools.lru_cache(maxsize=8192)
    def _curves(self, name, l_um, vds_v, vsb_v):
        """The quantity over the VGS grid at each stored length of l_um's bin: (VGS, L) and those lengths.

        VSB is interpolated first, then VDS, as scipy's RegularGridInterpolator does from the last axis down."""
        piece = self._piece(l_um)
        stack = self._stack(name)[:, :, :, piece]
        grid_vgs, grid_vds, grid_vsb = self._bias_axes
        at_vsb = pchip_at(grid_vsb, stack, float(np.clip(vsb_v, grid_vsb[0], grid_vsb[-1])))
        curves = pchip_at(grid_vds, at_vsb, float(np.clip(vds_v, grid_vds[0], grid_vds[-1])))
        # cached: a caller that writes into them stops instead of changing later lookups
        curves.flags.writeable = piece.flags.writeable = False
        return curves, piece

    def _along_l(self, stored, piece, l_um):
        """pchip over log L among the bin's stored lengths (last axis of stored); a stored length as is."""
        exact = np.flatnonzero(np.abs(self.l_um[piece] - l_um) < TOLERANCE)
        if len(exact):
            return stored[..., exact[0]]
        return pchip_at(np.log(self.l_um[piece]), np.moveaxis(stored, -1, 0), math.log(l_um))

    def _piece(self, l_um):
        """Indices of the stored lengths in the kit bin that holds l_um (edges included)."""
        k = int(np.clip(np.searchsorted(self._edges, l_um, side="right") - 1, 0, len(self._edges) - 2))
        low, high = self._edges[k] - TOLERANCE, self._edges[k + 1] + TOLERANCE
        return np.flatnonzero((self.l_um >= low) & (self.l_um <= high))

    def check(self, l_um, vgs_v=None, vds_v=None, vsb_v=None, wf_um=None):
        """Stop on a point outside the sweep, or on (L, finger W) outside the kit's model bins."""
        grid, where = self.table.grid, self.table.path
        for name, value, axis, unit in (("L", l_um, grid.l_um, "um"), ("VGS", vgs_v, grid.vgs_v, "V"),
                                        ("VDS", vds_v, grid.vds_v, "V"), ("VSB", vsb_v, grid.vsb_v, "V")):
            if value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{name} = {value!r} is not a number")
            if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
                raise DesignError(f"|{name}| = {value:g} {unit} lies outside the sweep of {where} "
                                  f"({axis[0]:g} to {axis[-1]:g} {unit}); nothing is extrapolated")
        w_ref = self.table.grid.w_um / self.table.grid.nf
        bins.check_inside(self.device, l_um, w_ref if wf_um is None else wf_um, self.kit_name)
        if wf_um is not None:
            w_bin = bins.model_bin(self.device, l_um, wf_um, self.kit_name)[1][2:]
            ref_bin = bins.model_bin(self.device, l_um, w_ref, self.kit_name)[1][2:]
            if w_bin != ref_bin:
                raise DesignError(f"a {wf_um:g} um finger lies in the kit's W bin {w_bin[0]:g} to {w_bin[1]:g} um, and "
                                  f"{where} holds the {ref_bin[0]:g} to {ref_bin[1]:g} um bin (W = {w_ref:g} um): "
                                  f"the bins' parameters differ, so ID/W does not carry over; build tables at a "
                                  f"width in that bin (tables --grid with its w_um)")

    def _at(self, name, points):
        """Interpolated values at points [(l_um, vgs_v, vds_v, vsb_v)] already checked to lie inside the sweep."""
        grid_vgs = self._bias_axes[0]
        out = np.empty(len(points))
        for i, (l_um, vgs_v, vds_v, vsb_v) in enumerate(points):
            curves, piece = self._curves(name, l_um, vds_v, vsb_v)
            stored = pchip_at(grid_vgs, curves, float(np.clip(vgs_v, grid_vgs[0], grid_vgs[-1])))
            out[i] = self._along_l(stored, piece, l_um)
        return out if name in LINEAR else np.exp(out)

    def value(self, name, l_um, vgs_v, vds_v, vsb_v=0.0):
        """One stored quantity (table.QUANTITIES) at a point inside the sweep; magnitudes for a pfet."""
        if name not in table_mod.QUANTITIES:
            raise DesignError(f"no quantity {name!r} in a gm/ID table; there are {', '.join(table_mod.QUANTITIES)}")
        self.check(l_um, vgs_v, vds_v, vsb_v)
        return float(self._at(name, [(l_um, vgs_v, vds_v, vsb_v)])[0])

    def values(self, l_um, vgs_v, vds_v, vsb_v=0.0):
        self.check(l_um, vgs_v, vds_v, vsb_v)
        return {name: float(self._at(name, [(l_um, vgs_v, vds_v, vsb_v)])[0]) for name in table_mod.QUANTITIES}

    def device_point(self, l_um, w_um, vgs_v, vds_v, vsb_v=0.0, nf=1):
        """ID, gm, gds and Cgg of a device of total width w_um on nf fingers, scaled from the table's width.

        The finger width must lie in the same kit W bin as the table's width: across a W bin edge the model's
        parameters change (a 8.4 um finger's gds is some 12 % off a 6 um table's), so that stops.
        """
        self.check(l_um, vgs_v, vds_v, vsb_v, wf_um=w_um / nf)
        v = self.values(l_um, vgs_v, vds_v, vsb_v)
        id_a = v["id_w_a_um"] * w_um
        gm_s = v["gm_id_per_v"] * id_a
        return {"id_a": id_a, "gm_s": gm_s, "gds_s": gm_s / v["gm_gds"], "cgg_f": v["cgg_w_f_um"] * w_um,
                "ft_hz": v["ft_hz"], "gm_id_per_v": v["gm_id_per_v"], "vth_v": v["vth_v"], "vdsat_v": v["vdsat_v"]}

    def vgs_curve(self, name, l_um, vds_v, vsb_v=0.0):
        """(VGS grid, a stored quantity over it) at one (L, VDS, VSB); equal to value() at each grid VGS."""
        if name not in table_mod.QUANTITIES:
            raise DesignError(f"no quantity {name!r} in a gm/ID table; there are {', '.join(table_mod.QUANTITIES)}")
        self.check(l_um, None, vds_v, vsb_v)
        curves, piece = self._curves(name, l_um, vds_v, vsb_v)
        curve = self._along_l(curves, piece, l_um)
        return np.array(self.table.grid.vgs_v), (curve if name in LINEAR else np.exp(curve))

    def gm_id_curve(self, l_um, vds_v, vsb_v=0.0):
        """gm/ID over the table's VGS grid at one (L, VDS, VSB)."""
        return self.vgs_curve("gm_id_per_v", l_um, vds_v, vsb_v)

    def vgs_for_gm_id(self, gm_id_per_v, l_um, vds_v, vsb_v=0.0):
        """|VGS| at which the device has this gm/ID, on the branch above the gm/ID peak (rising current).

        Below the peak (deep subthreshold, and the short pfet's hump) one gm/ID has two VGS; the lookup keeps to
        the branch above it, as the gm/ID method does. A gm/ID beyond the curve's range there stops.
        """
        vgs, curve = self.gm_id_curve(l_um, vds_v, vsb_v)
        top = int(np.argmax(curve))
        vgs, curve = vgs[top:], curve[top:]
        if not curve[-1] <= gm_id_per_v <= curve[0]:
            raise DesignError(f"gm/ID = {gm_id_per_v:g} /V lies outside {curve[-1]:.3g} to {curve[0]:.3g} /V of "
                              f"{self.table.path} at L = {l_um:g} um, |VDS| = {vds_v:g} V, |VSB| = {vsb_v:g} V")
        crossings = np.flatnonzero(np.diff(np.sign(curve - gm_id_per_v)) != 0)
        if len(crossings) > 1:
            raise DesignError(f"gm/ID = {gm_id_per_v:g} /V is met at {len(crossings)} VGS above the peak in "
                              f"{self.table.path} at L = {l_um:g} um; the table's curve is not monotone there")
        if not len(crossings):
            return float(vgs[int(np.argmin(np.abs(curve - gm_id_per_v)))])
        low, high = vgs[crossings[0]], vgs[crossings[0] + 1]

        def gap(v):
            return float(self._at("gm_id_per_v", [(l_um, v, vds_v, vsb_v)])[0]) - gm_id_per_v

        return float(brentq(gap, low, high, xtol=1e-7)) if gap(low) * gap(high) < 0 else float(
            low if abs(gap(low)) < abs(gap(high)) else high)

    def id_w_for_gm_id(self, gm_id_per_v, l_um, vds_v, vsb_v=0.0):
        """ID/W (A/um) at which the device has this gm/ID."""
        vgs = self.vgs_for_gm_id(gm_id_per_v, l_um, vds_v, vsb_v)
        return self.value("id_w_a_um", l_um, vgs, vds_v, vsb_v)


def open_table(folder, device, process, temp_c, kit_name=None):
    """The lookup of build/gmid/DEVICE_PROCESS_TEMP.csv."""
    return Lookup(Path(folder) / f"{table_name(device, process, temp_c)}.csv", kit_name)


def by_corner(paths, kit_name=None):
    """{(device, process, temp_c): Lookup} from the tables' own headers, whatever order the paths come in."""
    found = {}
    for path in paths:
        lookup = Lookup(path, kit_name)
        key = (lookup.table.device, lookup.table.process, lookup.table.temp_c)
        if key in found:
            raise DesignError(f"{path} and {found[key].table.path} are both {key[0]} at {key[1]}, {key[2]} C")
        found[key] = lookup
    return found
