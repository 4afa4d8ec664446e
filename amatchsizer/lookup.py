"""Operating points from the device tables: give VGS, gm/ID or ID/W, get the rest."""

import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .kit import KIT, check_kit, device_info
from .tables import QUANTITIES, TableError, table_path

AXES = ("corners", "temps", "l_um", "vds", "vsb", "vgs")

# Between grid points the neighbouring curves are mixed at equal ID/W, not at equal VGS,
# so a threshold shift moves the curve instead of bending it. VSB is weighted in
# sqrt(VSB + BODY_V), in which the threshold is nearly straight, and L in log L, except
# for the capacitances, which grow in proportion to L. gm/gds takes cubic weights along
# VDS, because it peaks between grid values near 3 V.
BODY_V = 0.8
LOG_QUANTITIES = ("gm_gds", "ft", "ft_cgg")
CAPACITANCES = ("cgg_w", "cgs_w", "cgd_w")
CURVE_POINTS = 1200
# what a grid node's interpolator holds against log ID/W, in its columns' order
NODE_QUANTITIES = ("vgs", *(q for q in QUANTITIES if q != "id_w"))


class Tables:
    """The tables of one build folder, for the kit amatchsizer supports."""

    def __init__(self, folder, kit=KIT):
        check_kit(kit)
        self.folder = Path(folder)
        self.kit = kit
        self._devices = {}

    def device(self, name):
        device_info(name)
        if name not in self._devices:
            self._devices[name] = DeviceTable(table_path(self.folder, name), name, self.kit)
        return self._devices[name]

    def point(self, device, corner, temp, l_um, vds, vsb, clamp=False, **given):
        return self.device(device).point(corner, temp, l_um, vds, vsb, clamp=clamp, **given)


class DeviceTable:
    def __init__(self, path, device, kit=KIT):
        self.path = Path(path)
        self.device = device
        if not self.path.is_file():
            raise TableError(f"no table for {device} at {self.path}; run make tables")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                stored = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from error

        missing = [key for key in ("kit", "device", "w_um", "ng", *AXES, *QUANTITIES)
                   if key not in stored]
        if missing:
            raise TableError(f"{self.path}: missing {', '.join(missing)}")
        if str(stored["kit"]) != kit:
            raise TableError(f"{self.path}: made for kit {stored['kit']}, not {kit}")
        if str(stored["device"]) != device:
            raise TableError(f"{self.path}: holds {stored['device']}, not {device}")

        self.w_um = float(stored["w_um"])
        self.ng = int(stored["ng"])
        self.corners = [str(c) for c in stored["corners"]]
        self.temps = [float(t) for t in stored["temps"]]
        self.l_um = np.asarray(stored["l_um"], dtype=float)
        self.vds = np.asarray(stored["vds"], dtype=float)
        self.vsb = np.asarray(stored["vsb"], dtype=float)
        self.vgs = np.asarray(stored["vgs"], dtype=float)
        shape = (len(self.corners), len(self.temps), self.l_um.size, self.vds.size,
                 self.vsb.size, self.vgs.size)
        for axis in (self.l_um, self.vds, self.vsb, self.vgs):
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.path}: an axis is not a rising list of two or more values")
        self.data = {}
        for q in QUANTITIES:
            values = np.asarray(stored[q], dtype=float)
            if values.shape != shape:
                raise TableError(f"{self.path}: {q} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {q} is not finite everywhere")
            self.data[q] = values
        if np.any(self.data["id_w"] <= 0):
            raise TableError(f"{self.path}: ID/W is not positive everywhere")
        self._nodes = {}

    # ------------------------------------------------------------ one curve

    def _index(self, corner, temp):
        if corner not in self.corners:
            raise TableError(f"{self.device}: no corner {corner!r}; the tables hold {', '.join(self.corners)}")
        for t, value in enumerate(self.temps):
            if math.isclose(value, float(temp), abs_tol=1e-9):
                return self.corners.index(corner), t
        raise TableError(f"{self.device}: no table at {temp} C; the tables hold "
                         f"{', '.join(f'{t:g}' for t in self.temps)} C")

    def _inside(self, name, value, axis, clamp, clamped):
        """value on the axis; outside it fails, or with clamp moves to the nearer end and is noted."""
        if axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            return min(max(value, axis[0]), axis[-1])
        if not clamp:
            raise TableError(f"{self.device}: {name} = {value:g} lies outside the table's "
                             f"{axis[0]:g} to {axis[-1]:g}")
        used = float(min(max(value, axis[0]), axis[-1]))
        clamped.append((name, float(value), used))
        return used

    @staticmethod
    def _weights(axis, value, transform, cubic=False):
        """Grid indices and weights of value, linear in transform(value) or cubic over four."""
        k = int(np.searchsorted(axis, value))
        for near in (k - 1, k):
            if 0 <= near < axis.size and math.isclose(axis[near], value, rel_tol=1e-9, abs_tol=1e-12):
                return {near: 1.0}
        x = transform(value)
        if cubic and 2 <= k <= axis.size - 2:
            ends = [transform(axis[i]) for i in range(k - 2, k + 2)]
            weights = {}
            for a, i in enumerate(range(k - 2, k + 2)):
                weight = 1.0
                for b, other in enumerate(ends):
                    if a != b:
                        weight *= (x - other) / (ends[a] - other)
                weights[i] = weight
            return weights
        low, high = transform(axis[k - 1]), transform(axis[k])
        share = (x - low) / (high - low)
        return {k - 1: 1.0 - share, k: share}

    def _node(self, c, t, i, j, k):
        """VGS and every quantity against log ID/W at one grid point, on its rising branch."""
        key = (c, t, i, j, k)
        if key not in self._nodes:
            values = {q: self.data[q][c, t, i, j, k] for q in QUANTITIES}
            log_id = np.log(values["id_w"])
            start = len(self.vgs) - 1
            while start > 0 and values["gm_id"][start - 1] > 0 and log_id[start - 1] < log_id[start]:
                start -= 1
            if start > len(self.vgs) - 4:
                raise TableError(f"{self.device}: ID does not rise with VGS at the top of the sweep")
            x = log_id[start:]
            columns = [self.vgs[start:]]
            for q in NODE_QUANTITIES[1:]:
                stored = values[q][start:]
                columns.append(np.log(stored) if q in LOG_QUANTITIES else stored)
            self._nodes[key] = (x[0], x[-1], PchipInterpolator(x, np.column_stack(columns)))
        return self._nodes[key]

    def curve(self, corner, temp, l_um, vds, vsb, clamp=False):
        """Every quantity against VGS at one corner, temperature, L, VDS and VSB.

        With clamp, an L, VDS or VSB outside the axes is taken at the nearer end, and the
        curve's clamped lists each as (axis, asked, used); without it such a bias fails.
        """
        c, t = self._index(corner, temp)
        clamped = []
        l_um = self._inside("L", l_um, self.l_um, clamp, clamped)
        vds = self._inside("VDS", vds, self.vds, clamp, clamped)
        vsb = self._inside("VSB", vsb, self.vsb, clamp, clamped)

        length = self._weights(self.l_um, l_um, math.log)
        length_linear = self._weights(self.l_um, l_um, float)
        drain = self._weights(self.vds, vds, float)
        drain_cubic = self._weights(self.vds, vds, float, cubic=True)
        body = self._weights(self.vsb, vsb, lambda v: math.sqrt(v + BODY_V))

        if len(length) == len(drain) == len(body) == 1:
            (i,), (j,), (k,) = length, drain, body
            values = {q: self.data[q][c, t, i, j, k] for q in QUANTITIES}
            values["id_w"] = np.log(values["id_w"])
            return Curve(self.device, self.vgs, values, clamped)

        nodes = []
        for i in length:
            for j in drain_cubic:
                for k in body:
                    weights = (length[i] * drain.get(j, 0.0) * body[k],
                               length_linear[i] * drain.get(j, 0.0) * body[k],
                               length[i] * drain_cubic[j] * body[k])
                    if any(weights):
                        nodes.append((weights, self._node(c, t, i, j, k)))
        low = max(node[1][0] for node in nodes)
        high = min(node[1][1] for node in nodes)
        if not high > low:
            raise TableError(f"{self.device}: the grid points around L = {l_um:g}, VDS = {vds:g}, "
                             f"VSB = {vsb:g} share no range of current")

        log_id = np.linspace(low, high, CURVE_POINTS)
        mixed = np.zeros((log_id.size, len(NODE_QUANTITIES)))
        for (plain, capacitance, output), (_low, _high, spline) in nodes:
            weights = np.array([capacitance if q in CAPACITANCES else output if q == "gm_gds" else plain
                                for q in NODE_QUANTITIES])
            mixed += spline(log_id) * weights
        values = {q: mixed[:, k] for k, q in enumerate(NODE_QUANTITIES)}
        for q in LOG_QUANTITIES:
            values[q] = np.exp(values[q])
        vgs = values.pop("vgs")
        values["id_w"] = log_id
        return Curve(self.device, vgs, values, clamped)

    def point(self, corner, temp, l_um, vds, vsb, clamp=False, **given):
        curve = self.curve(corner, temp, l_um, vds, vsb, clamp=clamp)
        found = curve.at(**given)
        if clamp:
            found["clamped"] = tuple(curve.clamped)
        return found


class _Splines(dict):
    """One interpolator per quantity, each made when first asked for."""

    def __init__(self, vgs, values):
        super().__init__()
        self._vgs = vgs
        self._values = values

    def __missing__(self, q):
        spline = PchipInterpolator(self._vgs, self._values[q])
        self[q] = spline
        return spline


class Curve:
    """Quantities against VGS, with ID/W held as its logarithm for interpolation."""

    def __init__(self, device, vgs, values, clamped=()):
        self.device = device
        self.vgs = vgs
        self.values = values
        self.clamped = list(clamped)
        self.splines = _Splines(vgs, values)
        # every quantity in one interpolator, which costs little more than one of them
        self._names = tuple(values)
        self._all = PchipInterpolator(vgs, np.column_stack([values[q] for q in self._names]))

        # the usable branch: ID rises with VGS from here to the top of the sweep
        rising = values["gm_id"] > 0
        start = len(vgs) - 1
        while start > 0 and rising[start - 1]:
            start -= 1
        if not rising[-1]:
            raise TableError(f"{device}: ID does not rise with VGS at the top of the sweep")
        self.start = start
        self._starts = {}

    def _value(self, q, vgs):
        value = float(self.splines[q](vgs))
        return math.exp(value) if q == "id_w" else value

    def _monotonic_start(self, q, branch_rises):
        """First index of the stretch, ending at the top of the sweep, where q keeps its sense."""
        key = (q, branch_rises)
        if key not in self._starts:
            steps = np.diff(self.values[q][self.start:])
            keeps = (steps > 0) == branch_rises
            keeps &= steps != 0
            broken = np.flatnonzero(~keeps)
            self._starts[key] = self.start + (int(broken[-1]) + 1 if broken.size else 0)
        return self._starts[key]

    def _solve(self, q, target, branch_rises):
        """VGS at which q meets target, on the part of the branch where q is monotonic."""
        values = self.values[q]
        if q == "id_w" and target <= 0:
            raise TableError(f"{self.device}: ID/W must be positive, got {target:g}")
        key = math.log(target) if q == "id_w" else target
        end = len(self.vgs) - 1
        first = self._monotonic_start(q, branch_rises)
        low, high = sorted((values[first], values[end]))
        if not low <= key <= high:
            shown = (math.exp(low), math.exp(high)) if q == "id_w" else (low, high)
            raise TableError(f"{self.device}: {q} = {target:g} lies outside the table's "
                             f"{shown[0]:.4g} to {shown[1]:.4g} at this L, VDS and VSB")
        k = int(np.searchsorted(values[first:end + 1] if branch_rises
                                else -values[first:end + 1],
                                key if branch_rises else -key)) + first
        k = min(max(k, first + 1), end)
        a, b = self.vgs[k - 1], self.vgs[k]
        spline = self.splines[q]
        if spline(a) == key:
            return float(a)
        if spline(b) == key:
            return float(b)
        return brentq(lambda v: spline(v) - key, a, b, xtol=1e-9)

    def _branch(self):
        """VGS on a 0.1 mV grid and log ID/W, where ID/W rises up to the top of the sweep."""
        if not hasattr(self, "_fine"):
            fine = np.arange(self.vgs[self.start], self.vgs[-1] + 5e-5, 1e-4)
            fine = fine[fine <= self.vgs[-1] + 1e-12]
            log_id = self.splines["id_w"](fine)
            rising = np.diff(log_id) > 0
            first = len(rising)
            while first > 0 and rising[first - 1]:
                first -= 1
            self._fine = (fine[first:], log_id[first:])
        return self._fine

    def iv(self):
        """VGS on a 0.1 mV grid and ID/W there, along the branch where ID/W rises."""
        fine, log_id = self._branch()
        return fine, np.exp(log_id)

    def id_w_span(self):
        """Least and greatest ID/W that at_id_w answers."""
        _, log_id = self._branch()
        return math.exp(log_id[0]), math.exp(log_id[-1])

    def at_id_w(self, id_w):
        """Every quantity at many ID/W values at once, as arrays.

        The branch is sampled on a 0.1 mV VGS grid and inverted by linear
        interpolation of log ID/W, which stays within a few microvolts of at().
        """
        targets = np.asarray(id_w, dtype=float)
        if targets.ndim != 1 or targets.size == 0 or not np.all(np.isfinite(targets)) \
                or np.any(targets <= 0):
            raise TableError(f"{self.device}: ID/W values must be a list of positive numbers")
        fine, log_id = self._branch()
        keys = np.log(targets)
        outside = (keys < log_id[0]) | (keys > log_id[-1])
        if np.any(outside):
            bad = targets[outside][0]
            raise TableError(f"{self.device}: id_w = {bad:g} lies outside the table's "
                             f"{math.exp(log_id[0]):.4g} to {math.exp(log_id[-1]):.4g} "
                             "at this L, VDS and VSB")
        vgs = np.interp(keys, log_id, fine)
        result = {"vgs": vgs}
        for q in QUANTITIES:
            values = self.splines[q](vgs)
            result[q] = targets.copy() if q == "id_w" else values
        return result

    def at(self, vgs=None, gm_id=None, id_w=None):
        given = {name: value for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w))
                 if value is not None}
        if len(given) != 1:
            raise TableError(f"give exactly one of vgs, gm_id and id_w, got {sorted(given) or 'none'}")
        (name, value), = given.items()
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{name} must be a finite number, got {value!r}")

        if name == "vgs":
            low = self.vgs[self.start]
            if not low - 1e-12 <= value <= self.vgs[-1] + 1e-12:
                raise TableError(f"{self.device}: VGS = {value:g} lies outside {low:g} to "
                                 f"{self.vgs[-1]:g}, where ID rises with VGS")
            point = float(value)
        elif name == "gm_id":
            point = self._solve("gm_id", value, branch_rises=False)
        else:
            point = self._solve("id_w", value, branch_rises=True)

        result = {"vgs": point}
        row = self._all(point)
        found = dict(zip(self._names, (float(x) for x in row)))
        found["id_w"] = math.exp(found["id_w"])
        result.update({q: found[q] for q in QUANTITIES})
        return result
